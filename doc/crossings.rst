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

The ``load`` bench holds both outputs 1 V below the supply with both references at zero and reads the resistance of each load. At tt the high set raises the load of two 1.41 by 4.86 um segments from 2.794 to 3.175 kOhm, 1.1363 times, and the low set lowers it to 2.392 kOhm, 0.8559 times (``make crossings`` at commit 1d01f41). For the two 4.15 um segments of the re-sized design the ratios are 1.1361 and 0.8564 (2.803 and 2.113 against 2.467 kOhm, ``make crossings`` at commit c49ac0c). At every other temperature run the ratios stay within 0.5% of these, so the load moves by about +13.6% and -14.4% at every corner. The sizing study's finding S2 saw the improvement fall to 4 dB at 15% more load, so the high set was expected to bind at the hot corners.

The tracking runs stand for a reference current that follows the sheet resistance of the load, as the tuning bias of the next release, built from the PNP and resistor primitives, would give. Both references are divided by the ratio of the set, so that the voltage drop across the loads stays at its typical value.

Design recorded before the study
--------------------------------

The design that the grid search recorded at commit 1e5eaba, with loads of two 4.86 um segments (2.794 kOhm at tt) and 143.2 uA in A2's tail, was run first, with ``make crossings`` at commit 1d01f41. Each cell gives the figure at the crossing and, in brackets, at the same corner with typical passives.

.. include:: crossings_before.rst

The low set meets every binding row, with the least gain 7.14 dB at ss_hot_low. The high set misses the improvement row at tt_hot_high (5.87 dB), ss_hot_high (9.97 dB), ff_hot_high (2.53 dB) and sf_hot_high (2.01 dB), and the IMD3 row at ff_hot_high and sf_hot_high (-47.77 and -47.46 dBc). At the high set the loads drop 13.6% more voltage, so the output common mode at ff_hot falls from 0.896 to 0.773 V and A1's drains come close enough to its sources that their own nonlinearity, which A2 does not cancel, takes over. At 1.62 V, ``ff_hot_1v62`` has lost the cancellation altogether, with -0.34 dB of improvement at 0.717 V of output common mode.

Mends
-----

Two mends were run. Each holds every binding row at every crossing of the passive sets.

.. list-table::
   :header-rows: 1

   * - Mend
     - Least improvement at the crossings
     - Least gain at the crossings
     - Supply current
     - Area
     - Run
   * - References that track the load, on the design recorded at 1e5eaba
     - 13.83 dB at ss_hot_low_tracking, from 2.01 dB
     - 7.33 dB at ss_hot_low_tracking
     - 0.665 to 0.897 mA, against 0.753 to 0.773 mA with fixed references
     - none in the block, but a tuning bias outside it
     - ``make crossings`` at commit 1d01f41
   * - Re-sizing over the crossings
     - 14.49 dB at ss_hot_low, from 2.01 dB
     - 6.05 dB at ss_hot_low
     - 0.760 to 0.781 mA, and 0.772 mA at tt against 0.764 mA before
     - load segments 4.15 um long in place of 4.86 um
     - ``python -m analysis.sizing --crossings`` at commit 1d01f41, and ``make crossings`` at commit c49ac0c

The tracking references keep the output common mode within 0.891 to 0.999 V at every crossing. They mend every row that the high set missed, but they need a reference current that follows the sheet resistance, which this release does not build, so the block's ports would still be fed with the bench conditions' fixed currents.

The re-sizing, ``python -m analysis.sizing --crossings``, keeps the pairs, the mirror and the load width of the recorded design and chooses the A1 tail current, the load and the input common mode again from 18 candidates, over the 11 corners and the 22 crossings together. Its method and every figure of its run were in ``doc/sizing.rst`` as committed at c49ac0c; that page now comes from the search at cf185aa. It chose a load of 2.467 kOhm at tt, two segments of 1.41 by 4.15 um, and 149.1 uA in A2's tail, with A1's 500 uA and the 1.1 V input common mode unchanged. The lower drop raises the output common mode at ff_hot_high from 0.773 to 0.886 V, and the improvement there from 2.53 to 17.49 dB. The cost is in gain, which falls by about 1 dB at every corner, so the least gain at the 11 corners is 7.21 dB at ss_hot, from 8.22 dB, and the least at the crossings is 6.05 dB at ss_hot_low, only 0.05 dB over the row. The least improvement at the 11 corners falls from 19.7 to 15.7 dB, at ss_hot in both. The supply current rises by 7 uA at tt, and the body of each load segment is 15% shorter. ``design/sizing.toml``, the schematic, ``benches/conditions.spice`` and ``signoff/crossings.toml`` now hold the re-sized design.

Re-sized design
---------------

``make crossings`` at commit c49ac0c ran the re-sized design. No binding row was missed at any crossing, and ``ff_hot_1v62`` also met every row, with 12.09 dB of improvement at 0.816 V. With tracking references the re-sized design still met every row, with the least improvement 11.22 dB at ss_hot_low_tracking. That design missed the composite's slope row at 7 of the 11 corners on the schematic, so the sizing was searched again.

Design adopted by the search
----------------------------

``python -m analysis.sizing`` at commit cf185aa searched again, with the crossings among its corners (``doc/sizing.rst``). It adopted A1 24 and A2 11 fingers, 750 uA in A1's tail and 172.8 uA in A2's, loads of two 1.41 by 2.65 um segments (1.776 kOhm at tt) and 0.97 V of input common mode. ``make crossings`` at commit a2c203d ran it, from a tree that differed from that commit in ``signoff/pending`` alone. For the 2.65 um segments the high set raises the load at tt to 2.016 kOhm, 1.1351 times, and the low set lowers it to 1.524 kOhm, 0.8580 times.

With the references of the bench conditions no binding row is missed at any of the 23 crossings. The least gain is 6.18 dB at ss_hot_low, and the least improvement 10.86 dB at ``ff_hot_1v62``, at 0.876 V of output common mode. The least IMD3 margin is at ff_cold_low, with -55.19 dBc. With tracking references two crossings miss the improvement row: ff_cold_high_tracking with 9.72 dB and sf_cold_high_tracking with 9.93 dB, where both references are divided by the high set's ratio. They stand in ``signoff/pending`` as ``gatil:crossings:ff_cold_high_tracking`` and ``gatil:crossings:sf_cold_high_tracking``. No tracking bias is built in this release, so the block's ports are fed with the fixed currents of the bench conditions.

.. include:: crossings_results.rst

On the extraction with wire resistance
--------------------------------------

``make crossings-rc`` runs the same four benches on the layout's extraction with wire resistance and capacitance, through ``signoff sim signoff/crossings.toml -D layout=build/gds/{cell}.gds`` with ngspice's KLU solver, at the 11 corners, the 22 crossings of the passive sets and ``ff_hot_1v62``, without the tracking references. ``python -m analysis.crossings table --untracked`` writes ``doc/crossings_rc_results.rst``. It does not hold the loads to the recorded sheet ratios, which set the tracking references alone: on the extraction each load carries its wiring as well, and tt_low's load is 0.8616 times tt's against the recorded 0.8564. The run on the layout of commit 86b78c2 took 4,677 s on five cores of this machine.

No binding row is missed at any of the 34 runs. The least gain is 6.32 dB at ss_hot_low, 0.32 dB over the row. The least bandwidth is 324.7 MHz at fs_hot_high, the least improvement 11.22 dB at ff_cold_low among the 22 crossings and 10.46 dB at ``ff_hot_1v62``, and the least IMD3 margin is at ff_cold_low, with -55.63 dBc.

.. include:: crossings_rc_results.rst

Checks
------

The output common mode at ss_hot_high is compared with a hand calculation in ``tests/test_crossings_run.py``, which runs the dc and load benches there through ``signoff sim``. The supply less N times both references, shared by two loads, times the load that the load bench reads at that crossing, gives 0.834 V, against 1.026 V simulated, in a run of the same two benches at tt and ss_hot_high with ``signoff sim`` at commit a2c203d. The tails carry 0.781 and 0.900 of N times their references there, and with those ratios the hand figure is 1.024 V. The test asks for the simulated drop to lie within 2% of the hand figure with the tail ratios. Its case that asks for the drop to lie between 0.9 and 1 times the plain hand figure is a listed miss (a strict xfail), since tail 1 of the adopted design runs with its Vds below its Vdsat and carries less of its reference (``gatil:review:U1``). The same test holds the load bench's 1.776 kOhm at tt equal to the sizing run's load within 0.1%.

The table reader is tested in ``tests/test_crossings.py`` with a figure just inside and just past each limit, a missing run folder, a missing log, a garbled record in five forms, a load off the recorded ratio, and the worst crossing picked with two crossings in both orders.

What was not run
----------------

The tracking references were run on the schematic only. The slope, offset and model benches and the mismatch samples were not run at the crossings, and no crossing holds one passive set high and the other low. The specification asks none of these at the crossings, so they stand in no pending row.
