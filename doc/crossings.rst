Crossings study
===============

The specification holds the transconductor at 11 process and temperature corners with the resistors and capacitors at their typical values. The load resistance sets both the gain and the output common mode, and the reference currents come from outside the block, so a load that sits at the kit's high or low set moves the output common mode by the whole change of its voltage drop. The study runs the block's shortest benches where the passive sets cross the transistor corners, and the design is mended where a binding row is missed there.

Runs
----

``make crossings`` runs the benches ``dc``, ``ac``, ``twotone`` and ``load`` on the schematic's netlist with ``signoff sim signoff/crossings.toml``, one run folder and one ngspice thread a run, with ``JOBS`` runs at a time (4 unless given). ``python -m analysis.crossings config`` writes ``signoff/crossings.toml`` from ``design/sizing.toml``, and ``make`` keeps it current. ``python -m analysis.crossings table`` then reads every run folder and writes ``doc/crossings_results.rst``. A run that fails, a figure that cannot be read, or a load whose ratio to the typical load differs from the recorded one by more than 0.5% fails the target. The twotone bench runs at 50 mV per tone and gives the A1-only case beside the composite, as in sign-off.

.. list-table::
   :header-rows: 1

   * - Runs
     - Process and temperature
     - Supply
     - Resistors and capacitors
     - References
   * - the 11 corners, such as ``ss_hot``
     - every corner of the specification
     - 1.8 V
     - typical
     - as in the bench conditions
   * - ``CORNER_high`` and ``CORNER_low``
     - every corner of the specification
     - 1.8 V
     - both at the kit's high set, or both at its low set
     - as in the bench conditions
   * - ``ff_hot_1v62``
     - ff at 125 C
     - 1.62 V
     - typical
     - as in the bench conditions
   * - ``CORNER_high_tracking`` and ``CORNER_low_tracking``
     - every corner of the specification
     - 1.8 V
     - both at the kit's high set, or both at its low set
     - ``ibias1`` and ``ibias2`` divided by the load's ratio to typical

The slow and cold crossing is ``ss_cold_high``, with slow transistors, both passive sets high and -40 C. The fast and hot crossing at low supply is ``ff_hot_1v62``. Its supply lies outside the specification's 1.8 V, so its figures are informative and no row is asked of it. The crossings of tt at 27 C are run as well as those of the 10 corners at -40 C and 125 C, since the ratios of the sets are read there.

The ``load`` bench holds both outputs 1 V below the supply with both references at zero and reads the resistance of each load. In the kit the high set raises the load of two 1.41 by 4.86 um segments to 1.1363 times its typical value and the low set lowers it to 0.8559 times, at every temperature run, so the load moves by +13.6% and -14.4%. The sizing study's finding S2 saw the improvement fall to 4 dB at 15% more load, so the high set was expected to bind at the hot corners.

The tracking runs stand for a reference current that follows the sheet resistance of the load, as the tuning bias of the next release, built from the PNP and resistor primitives, would give. Both references are divided by the ratio of the set, so that the voltage drop across the loads stays at its typical value.
