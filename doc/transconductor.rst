Transconductor
==============

The transconductor is two nfet_01v8 differential pairs on one pair of res_high_po loads. The main pair A1 runs at the higher overdrive. The auxiliary pair A2 is smaller and runs at a lower overdrive, and its drains are crossed onto the loads, so that its output current is subtracted from A1's. Where the third-order products of the two pairs are equal at the loads they cancel, while the fundamentals do not, since A1 has the larger gain. Each tail is a mirror of N times a diode-connected reference, fed from ``ibias1`` or ``ibias2``.

The circuit is drawn in ``design/transconductor.sch`` (xschem 3.4, the kit's ``sky130_fd_pr`` symbols), and ``make schematic`` netlists it to ``build/xschem/transconductor.spice``. Every size and bias comes from ``design/sizing.toml``, which ``doc/sizing.rst`` explains. The symbol for a level above is ``design/transconductor.sym``.

Circuit
-------

Every finger is one kit device, written as an xschem vector instance such as ``M1[19:0]``, and every dummy of the layout is drawn as a device. Every body is ``vss``.

.. list-table::
   :header-rows: 1

   * - Instances
     - Drain
     - Gate
     - Source
     - Role
     - Size and count in ``design/sizing.toml``
   * - M1, M2
     - outn, outp
     - inp, inn
     - tail1
     - A1 pair
     - ``[a1]``, ``fingers`` each
   * - M3, M4
     - outp, outn
     - inp, inn
     - tail2
     - A2 pair, drains crossed
     - ``[a2]``, ``fingers`` each
   * - MD1, MD2, MD3, MD4
     - outn, outp, outp, outn
     - vss
     - vss
     - pair dummies, beside the drains of M1, M2, M3 and M4
     - ``[a1]`` and ``[a2]``, ``dummies`` each
   * - M5, M7
     - tail1, ibias1
     - ibias1
     - vss
     - A1 tail and its reference
     - ``[tail1]``, ``output_fingers`` and ``reference_fingers``
   * - M6, M8
     - tail2, ibias2
     - ibias2
     - vss
     - A2 tail and its reference
     - ``[tail2]``, ``output_fingers`` and ``reference_fingers``
   * - MD7, MD8
     - ibias1, ibias2
     - vss
     - vss
     - mirror dummies, beside the references
     - ``[tail1]`` and ``[tail2]``, ``dummies``
   * - RP1, RP2 and RN1, RN2
     - 
     - 
     - 
     - loads from vdd to outp and outn, two res_high_po segments in series each
     - ``[load]``, ``segments``
   * - RD
     - 
     - 
     - 
     - load array dummies, every terminal on vss
     - ``[load]``, ``dummies``

A common-centroid load array needs at least two segments a load, and each segment carries a head of its own in the kit model, so the sizing study sizes the load as the two segments that its array will draw.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input, DC-coupled, common mode 0.97 V (Operating conditions)
   * - outp, outn
     - output
     - differential output
   * - ibias1, ibias2
     - input
     - reference currents of the A1 and A2 tails, into the block, both from one reference (Operating conditions)
   * - vdd, vss
     - supply
     - 1.8 V and ground

Operating conditions
--------------------

The benches read the reference currents, the input common mode, the tone amplitude, the load capacitance and the mirror ratio from ``benches/conditions.spice``, which ``make`` writes from ``design/sizing.toml`` with ``python -m analysis.conditions``. The reference currents come from ideal sources fed from ``vdd``, so the supply current counts them. The A1-only and A2-only cases set ``ibias2`` or ``ibias1`` to zero.

The rows are measured under these conditions, and a circuit that uses the block has to keep them:

- The input common mode is 0.97 V. Below it at fs_cold, ss_cold and tt_cold both tails deliver less of N times their references, tail 1 more than tail 2, since both run near triode there and their currents follow the tail node. At those corners the improvement falls with the input common mode below 0.94 V, and at 0.90 V the improvement row fails at fs_cold. At 0.92 V it is met at all five cold corners, which are the only corners run below 0.97 V on the extraction. The sizing study's window from 1.00 to 1.10 V was run on the schematic alone.
- The benches drive the inputs from ideal voltage sources, so the bandwidth row holds for a source of negligible impedance. A source of the block's own load resistance, 1.77 kOhm a side, fails it at tt and at fs_hot, since the inputs' capacitance then sets a pole of its own.
- The improvement follows the ratio of ``ibias2`` to ``ibias1`` more than either current, so both have to come from one reference. With ``ibias2`` 10% high and ``ibias1`` at its value, or ``ibias1`` 10% low and ``ibias2`` at its value, the improvement row fails at ff_cold and sf_cold, and with capacitance alone at fs_cold as well. With both 10% high it is met. With both 10% low it is met only just at ff_cold with wire resistance and fails at ff_cold and sf_cold with capacitance alone, so the shared reference's own accuracy counts too.

The runs behind these statements are ``signoff sim signoff/transconductor.toml`` on the extraction, the twotone runs with ``--samples 0``:

.. list-table::
   :header-rows: 1

   * - Condition
     - Benches and corners
     - Runs
   * - input common mode
     - dc at fs_cold, ss_cold and tt_cold, twotone at the five cold corners, ``--at vcm=0.97,0.94,0.92,0.90``
     - twotone with wire resistance at 1630fd5 (0.94 to 0.90 V), dc with wire resistance at 74aaf89, twotone with capacitance alone at 8100aad
   * - input source
     - ac at tt and fs_hot, a copy of the ac bench with a resistor in series with each input
     - with wire resistance at 1630fd5, the copy not kept
   * - reference currents
     - twotone at ff_cold and sf_cold, and at fs_cold with capacitance alone, ``--at ibias1=0.00016875,0.0001875,0.00020625 --at ibias2=3.888e-05,4.32e-05,4.752e-05``
     - with wire resistance at 1630fd5, with capacitance alone at 8100aad

``tests/test_schematic.py`` holds the schematic's netlist, the sizing record and the bench conditions equal, device by device, through ``python -m analysis.schematic``, and fails on a width changed in any one of them.

Benches
-------

Each bench is an ngspice deck under ``benches/`` that instantiates the cell by name. ``signoff run signoff/transconductor.toml`` runs each at the 11 corners, and the mismatch rows over 40 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
     - How
   * - dc
     - ``idd_ma``, ``out_cm_v``, ``tail1_v``, ``tail2_v``, ``tail1_ratio``, ``tail2_ratio``
     - operating point with both inputs at the common mode, then again with each reference zeroed in turn, so that the supply carries one tail and its reference
   * - ac
     - ``gain_db``, ``bw_mhz``
     - differential AC input, 100 fF on each output
   * - twotone
     - ``imd3_dbc``, ``imd3_a1_dbc``, ``imd3_a2_dbc``, ``improvement_db``, ``improvement_ok``, ``prediction_error_db``
     - composite, A1-only and A2-only transients in one run, read by ``benches/twotone_post.py`` with a coherent FFT of the last 100 ns period
   * - slope
     - ``fit_error_a1_db``, ``fit_error_a2_db``, ``fit_error_composite_db``, the free-fit slope of each product
     - the same three cases at five tone amplitudes from 10 dB below 50 mV to 50 mV, fitted by ``benches/slope_post.py``
   * - offset
     - ``vos_mv``
     - the differential input that a high-gain loop sets to null the differential output

The post scripts refuse a record that is not coherent, a product within 20 dB of the floor measured in the empty bins, and a record that is missing or cannot be read, and the run then fails.

The figures that the post scripts make are each compared once with a second reading:

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Test
   * - A1-only IMD3 from the FFT
     - the two-tone relation applied to c1 and c3 of an odd fit of A1's DC transfer, within 1.5 dB
     - ``tests/test_twotone_checks.py``
   * - improvement
     - the same figure from ngspice's ``fourier`` of the same run, within 0.001 dB
     - ``tests/test_twotone_checks.py``
   * - slope fit error and free slopes
     - a fixed 3:1 fit worked in closed form from the same five records, within 2e-4 dB
     - ``tests/test_slope_run.py``

Layout
------

The block is ``tiles/transconductor.tile``, a description of parts and tracks that the compiler builds like any other cell. Its parts are primitives drawn from their own descriptions at the sizes of ``design/sizing.toml``, each in its own p-tap ring on ``vss``, stacked on one vertical axis inside an n-tap guard ring on ``vdd``.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Rows
     - Size (um)
     - GDS (bytes)
   * - ``resistors_load``
     - RP and RN, two 1.41 by 2.65 um segments each, two dummies
     - ``DABBAD``
     - 13.43 by 13.8
     - 9,838
   * - ``pair_a1``
     - M1 and M2, 24 fingers each, two dummies on each drain net
     - ``ABBAABBAABBAAB`` ``DBAABB..AABBAD`` ``DABBAA..BBAABD`` ``BAABBAABBAABBA``
     - 22.55 by 24.47
     - 32,926
   * - ``pair_a2``
     - M3 and M4, 11 fingers each, drains crossed, two dummies on each drain net
     - ``ABBAABB.AABBAAB`` ``DABBAD...DBAABD``
     - 23.83 by 12.99
     - 18,250
   * - ``mirror_tail2``
     - M8 (4 fingers) and M6 (16), two dummies on ``ibias2``
     - ``DRAAAAAAAARD`` ``DAAAARRAAAAD``
     - 19.085 by 14.94
     - 16,044
   * - ``mirror_tail1``
     - M7 (15 fingers) and M5 (60), four dummies on ``ibias1``
     - ``AAARRAAA.AAARRAAA`` ``DRAAAAAADAAAAAARD`` ``AAAAAA.RRR.AAAAAA`` ``DRAAAAAADAAAAAARD`` ``AAARRAAA.AAARRAAA``
     - 25.485 by 35.05
     - 47,846
   * - ``ntap_ring_transconductor``
     - the n-tap ring, 29.485 by 114.25 um inside
     - 
     - 30.735 by 115.5
     - 2,206

Fingers share diffusion, so a letter's finger count has the parity of the number of run ends where its drain faces out. The schematic's dummies (two on each drain net of a pair, four and two on the references) leave A2's 11 fingers a side and tail 1's 15 reference fingers with a drain end facing an empty site or the row's edge, which is why those rows hold ``.`` sites and unit fingers at their ends. Every letter's centroid lies on the common centroid, as the compiler requires. A mirror's dummy beside a source on ``vss`` is shorted and dropped by LVS on both sides.

The tracks are drawn on metal 3 along the axis and on metal 2 and metal 1 where they meet the parts. Tail 1's trunk, 1 um wide, runs on the axis from its mirror to A1's sources, and tail 2's two trunks run either side of it. Each trunk meets every row's source or drain strip of its mirror and pair through a metal 2 pad and via2s, so that no row's current runs along another row's 0.26 um strip or the part's metal 1 jumper. The inputs run from the bottom edge to both pairs' gates, inp left of the axis and inn right of it at the same distance, so both halves' trunks have equal lengths. The outputs run from A2's and A1's drains up to the loads' ends and on over the loads, where they turn in to the axis and leave on metal 2 as a pair to the top edge, with a ``vss`` track beside each, a ``vss`` strip on metal 1 below and one on metal 3 above. The references leave at the bottom edge, ``vss`` joins the parts' rings across the gaps on metal 1, and two ``vss`` straps of metal 3, 5.25 um wide, run from the bottom edge over tail 1's mirror, joined to its ring's bottom and top sides and to every row's source strip, the left one the ``vss`` pin; and ``vdd`` runs from the loads to the ring's top side and the top edge. The pins are on the tracks' ends at the edges, in the order of the schematic's symbol. Each half of the routing is the mirror image of the other about the axis, except the two references, which leave on opposite sides, and the parts' own jumpers, which the primitives draw on their left.

``python -m analysis.floorplan`` (``make floorplan``) writes the block's description and its ring from the parts' LEF views: the parts' places, 1.5 um apart and 2 um inside the ring, 5 um of the ring's inner area above the loads for the output pair, and the tracks from the positions of the parts' strips. ``tests/test_floorplan.py`` holds the committed descriptions equal to its output.

``make`` builds the block's own cell into ``build/block/transconductor.gds`` (17,428 bytes) and merges it with its parts' files into ``build/gds/transconductor.gds`` (142,470 bytes), which sign-off reads. In ``signoff run signoff/tiles.toml`` at commit 86b78c2 the block passes DRC, LVS against the compiler's netlist (189 devices and 8 ports), extraction (497.2 fF of wiring) and the LEF check (30.735 by 115.5 um, 3549.9 um\ :sup:`2`), and each part passes on its own, the ring's LVS standing in the 'tool:' row of every ring cell. In ``signoff run signoff/transconductor.toml`` at the same commit it passes DRC and LVS against ``build/xschem/transconductor.spice`` (185 devices, the mirrors' shorted dummies dropped), and ``make rings`` passes on it with 5 p-tap rings and 1 n-tap ring. ``make resistor-sizes`` finds the load's six segments and two shorted dummies equal in length to the compiler's netlist.

Results after extraction
------------------------

The specification holds every row on the extracted netlist. ``signoff/transconductor.toml`` extracts with wire resistance and capacitance (``parasitics = "rc"``) by default, and CI's sign-off passes ``-D parasitics=c``, which extracts wiring capacitance alone. On the extraction with wire resistance the ``vss`` net alone holds 17,702 resistors among 416 nodes, up to 9.9e14 Ohm. With eight runs at once on this machine's eight cores, a twotone run at one corner took 10 to 11 minutes on it and a slope run about 42 minutes (``make crossings-rc`` and ``make extraction-rc`` at commit 86b78c2), against about 30 s for a twotone run with capacitance alone (the sign-off run at the same commit). At those times the spec group and the faults would take about 20 core-hours. That extraction is run outside CI by the ``make extraction-*`` targets, and ``gatil:extraction:rc`` in ``signoff/pending`` holds the sign-off open until a whole run on it exists. The solver is ngspice's KLU, which runs the extraction with wire resistance about three times as fast as the default solver, and the sign-off run at commit e6a2660 gives every figure of the run at commit 828b313, made with the default solver, to the last printed digit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst with capacitance alone
     - Worst with wire resistance
     - Schematic
   * - ``supply_current``
     - at most 2.2 mA
     - 1.046 mA, sf_cold
     - 1.042 mA, sf_cold
     - 1.045 mA, sf_cold
   * - ``gain``
     - at least 6 dB
     - 7.45 dB, ss_hot
     - 7.51 dB, ss_hot
     - 7.40 dB, ss_hot
   * - ``bandwidth``
     - at least 300 MHz
     - 435.9 MHz, fs_hot
     - 358.3 MHz, fs_hot
     - 563.3 MHz, fs_hot
   * - ``improvement``
     - at least 10 dB
     - 10.92 dB, ff_cold
     - 11.66 dB, ff_cold
     - 11.33 dB, ff_cold
   * - ``imd3``
     - at most -50 dBc
     - -55.03 dBc, ff_cold
     - -56.05 dBc, ff_cold
     - -55.59 dBc, ff_cold
   * - ``improvement_yield``
     - at least 0.9
     - 1 (40 of 40), tt
     - not run
     - 1 (40 of 40), tt
   * - ``prediction``
     - at most 3 dB
     - 1.39 dB, tt
     - 1.14 dB, tt
     - 1.57 dB, tt
   * - ``slope_a1``
     - at most 1 dB
     - 0.171 dB, ff_cold
     - 0.170 dB, ff_cold (three corners)
     - 0.172 dB, ff_cold
   * - ``slope_a2``
     - at most 1 dB
     - 0.196 dB, sf_cold
     - 0.197 dB, sf_cold (three corners)
     - 0.200 dB, sf_cold
   * - ``slope_composite``
     - at most 1 dB
     - 0.640 dB, ff_cold
     - 0.659 dB, ff_cold (three corners)
     - 0.649 dB, ff_cold
   * - ``improvement_typical`` (stretch)
     - at least 20 dB
     - 13.40 dB, missed
     - 14.13 dB, missed
     - 13.83 dB, missed
   * - ``offset_3sigma`` (stretch)
     - within 5 mV
     - -13.6 to +13.3 mV, missed
     - -13.5 to +13.1 mV, missed
     - -12.6 to +9.8 mV, missed

The figures with capacitance alone are those of ``signoff run signoff/transconductor.toml -D parasitics=c`` at commit 86b78c2, in which every binding row is met at every corner it is asked at, and the schematic's figures are those of ``signoff sim signoff/transconductor.toml dc ac twotone slope offset --schematic`` (``make extraction-schematic``) at commit a5c5d5c. The figures with wire resistance come from ``signoff sim ... -D parasitics=rc`` on the layout of commit 86b78c2: the dc and ac benches at the 11 corners (``make extraction-rc-all``), the twotone bench at the 11 corners (``make extraction-rc`` at tt, ff_cold and sf_cold and ``make extraction-rc-twotone`` at the other eight), the slope bench at tt and at ff_cold and sf_cold, the corners of least improvement with wire resistance, and the offset row over the sign-off's 40 samples at tt (``signoff sim signoff/transconductor.toml offset --corner tt -D parasitics=rc``). The twotone bench was not run over the 40 samples with wire resistance on this layout, about seven core-hours, so its ``improvement_yield`` is not measured there; with capacitance alone the least improvement of a sample is 12.31 dB and the median 13.34 dB, against 12.76 and 13.76 dB on the schematic. The model rows are not measured, since the Verilog-A model and its bench are not built.

Wire resistance against capacitance alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two extractions were compared at tt and at ff_cold and sf_cold, the corners of least improvement, with ``make extraction-rc`` and ``make extraction-c`` at commit 86b78c2, each on three cores of this machine with one ngspice run a corner and bench, while five other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Extraction
     - dc, ac, twotone and slope at three corners
     - One twotone run (three transients)
   * - capacitance alone
     - 169 s
     - about 30 s
   * - wire resistance and capacitance
     - 3,103 s
     - 10 to 11 minutes

They agree within 0.1 dB in gain but not within 0.2 dB in improvement or within 2% in bandwidth, so the extraction with capacitance alone cannot stand for the other. Over the 11 corners wire resistance lowers the bandwidth by 78 to 110 MHz (18 to 22%) and the supply current by 0.004 to 0.009 mA, and raises the gain by 0.04 to 0.08 dB and the improvement by 0.38 to 0.79 dB, so that the least improvement is 11.66 dB at ff_cold against 10.92 dB with capacitance alone. Every binding row that was run on it is met. The tables below give both at the three corners, written by ``python -m analysis.corner_table`` (``make extraction-tables``), and then the twotone bench at the other eight.

.. include:: extraction_rc.rst

.. include:: extraction_rc_twotone.rst

The benches' short form, with half the points a period and ``reltol`` of 1e-4, runs a transient on the extraction with wire resistance 3.2 times as fast (6.0 s against 19.2 s for 20 ns on one core, on the layout of commit e6a2660). It was not compared with today's form, and every bench keeps its long form.

The schematic beside the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables give every row at each corner on the extraction with capacitance alone, on the schematic, and their difference. They are written by ``python -m analysis.corner_table`` from the values of the two runs named in their first line.

.. include:: extraction_results.rst

The three largest shifts from the schematic are the bandwidth, the improvement and the composite IMD3. ``make extraction-classes`` traces them. ``python -m analysis.parasitics`` takes the extraction with wire resistance, keeps one class of parasitics, shorts every other resistor and drops every other capacitor, and the benches run on that netlist in place of the schematic. The first line of the table is the layout's devices alone against the schematic, and each other line one class added to the layout's devices.

.. list-table::
   :header-rows: 1

   * - Class
     - What it keeps
   * - ``output_c``
     - capacitance between an output and a net of neither half (``vss``, ``tail1``, ``tail2``, ``vdd``, the loads' middle nodes)
   * - ``coupling_c``
     - capacitance between a net of one half (``inp``, ``outp``) and one of the other (``inn``, ``outn``)
   * - ``other_c``
     - every other capacitance
   * - ``tail_r``, ``vss_r``, ``input_r``, ``output_r``, ``vdd_r``
     - the resistance of the ``tail1`` and ``tail2``, ``vss``, ``inp`` and ``inn``, ``outp`` and ``outn``, and ``vdd`` wires
   * - ``other_r``
     - every other resistance (``ibias1``, ``ibias2`` and the loads' middle nodes)

.. include:: extraction_classes.rst

The classes moved the rows as follows:

- Bandwidth. The layout's devices raise it by 49 to 64 MHz, since shared drains halve the junction area of the schematic's single fingers. The outputs' capacitance to the common nets takes 152 to 180 MHz and the coupling between the halves 60 to 73 MHz. The inputs' wire resistance takes another 137 to 199 MHz on the devices alone, since the gates of the 70 pair fingers sit behind the resistance of the ``inp`` and ``inn`` wiring, and it is the class that lowers the bandwidth by a further 18 to 22% with wire resistance.
- Improvement and composite IMD3. The layout's devices lower the improvement by 0.18 to 0.25 dB at tt and the cold corners and leave it within 0.04 dB at ss_hot and fs_hot, and the three capacitance classes lower it by another 0.16 to 0.30 dB, which with capacitance alone leaves 10.92 dB at ff_cold. The inputs' resistance raises it by 0.34 to 1.06 dB, since the inputs' low-pass lowers the tones at the gates, and it gives most of the rise of 0.38 to 0.79 dB that wire resistance brings. The tails' resistance raises it by 0.12 to 0.19 dB at tt and the cold corners and lowers it by 0.25 to 0.26 dB at ss_hot and fs_hot, and the ``vss`` resistance lowers it by at most 0.16 dB: both move A1's tail current, and the composite's third-order product moves with A1's current against A2's (``doc/sizing.rst``, Prediction against depth).
- Supply current, gain and the tails. The tails' resistance lowers the supply current by 0.004 to 0.006 mA and the gain by 0.05 to 0.07 dB, the ``vss`` resistance by at most 0.001 mA and 0.005 dB, since the tail trunks meet every row of the mirrors and pairs and the ``vss`` straps every row of tail 1's mirror. The other resistance (``ibias1``, ``ibias2`` and the loads' middle nodes) raises the gain by 0.10 to 0.11 dB, so that with wire resistance the gain is 0.04 to 0.08 dB above that with capacitance alone.

The output nodes
~~~~~~~~~~~~~~~~

``python -m analysis.output_capacitance`` (``make output-capacitance``) sums the capacitance of each output to every other net in the extraction with capacitance alone, estimates the same wiring by hand from the block's and the parts' metal and the kit's extraction coefficients, and with ``--node`` adds the pair devices' junctions and the load's body from an ngspice operating point at tt. The figures are from the extraction of ``signoff run signoff/transconductor.toml -D parasitics=c`` at commit 86b78c2.

.. list-table::
   :header-rows: 1

   * - Capacitance at tt (fF)
     - outp
     - outn
   * - wiring to ``vss``
     - 17.73
     - 18.32
   * - wiring to ``tail1``
     - 14.61
     - 14.39
   * - wiring to ``tail2``
     - 6.79
     - 6.98
   * - wiring to ``inp`` and ``inn``
     - 9.68
     - 9.89
   * - wiring to the other output
     - 4.33
     - 4.33
   * - wiring to ``vdd`` and the loads' middle nodes
     - 2.36
     - 1.91
   * - wiring, extracted
     - 55.50
     - 55.81
   * - wiring, estimated by hand
     - 66.64
     - 67.04
   * - pair drain junctions (A1 24, A2 11 and 4 dummy fingers)
     - 21.29
     - 21.29
   * - load body
     - 1.06
     - 1.06
   * - wiring, drain junctions and load body
     - 77.86
     - 78.16

The wiring, the drain junctions and the load body come to 77.9 to 78.2 fF on each output against the architecture's budget of 60 fF, of which the wiring alone takes 56 fF. Most of the wiring lies inside the parts, where the outputs' metal-2 straps run 0.22 um from the ``tail1`` and ``vss`` straps of the A1 and A2 pairs. The metal-2 pair of the block's own tracks carries about 13 to 14 fF. The hand estimate is 20% above the extraction in total. By net it puts too much on ``vss`` (33 fF against 18 fF) and too little on the inputs (5 fF against 10 fF), since the parts' views hold no poly or local interconnect, and those six comparisons are listed misses in ``tests/test_output_capacitance.py``. The sum leaves out the gate-drain capacitance of the 39 pair fingers on each output, and counts the capacitance between the outputs once where the differential signal sees it twice, so the node holds more than this sum. The budget stands in ``signoff/pending`` as ``gatil:budget:output_capacitance``. The bandwidth row still holds, at 435.9 MHz with capacitance alone and 358.3 MHz with wire resistance, both at fs_hot.

The bandwidth's shift agrees with the load resistance times the added capacitance. At tt the schematic's dc bench gives 0.693 V across each load at 391 uA, so R is 1.77 kOhm. The bandwidth of 677 MHz on the layout's devices alone (``make extraction-classes`` at a5c5d5c) and 466.9 MHz with capacitance alone (the sign-off run at 86b78c2) then need 59.8 fF more on each output. The extraction gives 55.5 fF of wiring on each output. The 4.3 fF between the outputs counts twice for the differential mode, and the 10 fF from the inputs about 1.4 fF more for the gain of 2.95 across them, which makes about 61 fF, 2% above the figure from the bandwidth.

The tails
~~~~~~~~~

The dc bench's figures do not move with capacitance alone (the tables above). With wire resistance the tails deliver a little less:

.. include:: extraction_rc_all.rst

Tail 1 delivers 76 to 87% of N times its reference with wire resistance, within 0.9 points of the schematic at every corner, and tail 2 87 to 93% against 88 to 93%. The gain with wire resistance is 0.10 to 0.14 dB above the schematic's. ``tail1_v`` and ``tail2_v`` are read at the nets' named pieces, which with wire resistance lie at the pairs' sources, above the mirrors' drains by the drop in the tails' wiring; ``tail1_v`` rises by 0.9 to 1.5 mV. The mirror's own drain-source voltage is not printed by the dc bench, since its devices' terminals have no fixed names in the extraction. An operating point of the extraction on the layout of commit 86b78c2 (the dc bench's deck with ``op`` and ``print all`` in its control block) gives the tail 1 devices' own voltage as 98.5 to 99.4 mV at ss_cold and 91.7 to 92.6 mV at fs_cold, their sources within 1.0 mV of the ``vss`` port, and A1's sources 3 to 4 mV above the mirror's drains at ss_cold. With the sizing run's Vdsat of 0.116 V the headroom budget of 50 mV at ss_cold (``gatil:review:U1``) gives way by about -17 mV, against -14 mV on the schematic.

Sign-off time
~~~~~~~~~~~~~

``bash .ci/run`` on a clean clone of commit 801f425, with an empty ``HOME`` under ``taskset -c 0,1``, took 2,426 s in all. Sign-off's own groups took:

.. list-table::
   :header-rows: 1

   * - Configuration
     - drc
     - lvs
     - pex
     - lef
     - spec
     - faults
   * - ``tiles``
     - 17 s
     - 26 s
     - 26 s
     - 2 s
     - 28 s
     - 29 s
   * - ``transconductor``, capacitance alone
     - 5 s
     - 1 s
     - 1 s
     - not applicable
     - 1,112 s
     - 247 s

pytest took 433 s, and the build, the cargo tests, ``make sizing-verify``, ``lef-read``, ``rings``, ``ring-lvs`` and ``resistor-sizes`` the other 499 s. The transconductor's spec group took 1,173 s in the CI run at commit 828b313 with ngspice's default solver. On the extraction with wire resistance the same group and faults would take about 20 core-hours, so CI stays at capacitance alone and keeps every corner, row and sample.

Results on the schematic
------------------------

Before the layout existed every row of the specification was measured on the schematic's netlist, as sign-off's item ``ROW/schematic``. The tables below come from ``signoff run signoff/transconductor.toml`` at commit 15d5e17, on the design adopted by the sizing search at commit cf185aa (``doc/sizing.rst``), and ``python -m analysis.corner_table`` writes them into ``doc/schematic_results.rst`` from that run's ``spec/values.csv`` and the dc bench's run logs. Every binding row is met at every corner it is asked at. The prediction row reads 1.57 dB at tt, inside the row's 3 dB and the sizing's 2.5 dB budget, and the sizing run's own decks give 1.53 dB there. The prediction row is asked at tt only, and the mismatch rows run at tt. The stretch row ``improvement_typical`` reads 13.8 dB at tt against 20 dB and is missed, since A2 now undercancels at every corner.

.. include:: schematic_results.rst

The supply current counts the two references. Tail 2 delivers 88 to 93% of N times its reference. Tail 1 delivers only 77 to 88%, since its drain sits at 95 to 166 mV, below its Vdsat at 8 of the 11 corners in the sizing run's decks (``doc/sizing.rst``). The input common mode of 0.97 V leaves tail 1 short of headroom: the study's input common-mode window gives 5 mV of tail 1 headroom at ss_cold at 1.0 V and 42 mV at 1.05 V. This is the headroom budget that gives way (``gatil:review:U1`` in ``signoff/pending``).

The composite's slope fit holds its 1 dB at every corner, at most 0.65 dB at ff_cold. The design recorded before this one missed the row at 7 of the 11 corners, by up to 4.23 dB at ff_cold (sign-off run at commit cb0f968), because its A2 current sat near the null of the cancellation, where the composite is dominated by the fifth-order terms that the cancellation leaves, and the null moves with temperature. Detuning A2 alone did not mend that design:

.. list-table::
   :header-rows: 1

   * - ``ibias2`` against its value
     - ss_cold (dB)
     - sf_hot (dB)
     - tt (dB)
     - ff_cold (dB)
   * - 0.90
     - 4.00
     - 0.82
     - 1.78
     - 1.69
   * - 0.95
     - 2.97
     - 0.88
     - 1.94
     - 2.14
   * - 1.00
     - 1.35
     - 0.99
     - 1.77
     - 4.23
   * - 1.05
     - 3.70
     - 1.06
     - 0.74
     - 3.39
   * - 1.10
     - 2.58
     - 0.34
     - 1.89
     - 2.34

The table is from ``signoff sim`` of the slope bench at commit cb0f968 on that design. The sizing search now runs the slope bench's five steps for its finalists at every corner and crossing, and holds A2 above the null at each, so that the composite's third-order product keeps A1's sign (``doc/sizing.rst``).

Faults
------

The two A2 faults of ``signoff/transconductor.toml`` are planted in the schematic and in ``tiles/pair_a2.tile``, and each is rebuilt with ``make floorplan && make``, so that the block's tracks follow the patched part. In ``signoff run signoff/transconductor.toml`` at commit 2c5ca19 both are caught by ``spec:improvement`` on the extracted netlist, a2_width_doubled with -9.56 to -2.32 dB and a2_uncrossed with -3.86 to -2.49 dB over the 11 corners. The third, ``dummy_dropped``, replaces the left dummy of ``pair_a1``'s second row with an empty site and leaves the schematic unchanged. It is rebuilt with ``make`` and is caught by lvs in the same run, which finds the outp dummies 6 um wide in the layout against 8 um in the schematic once netgen has merged parallel devices. The table below gives the A2 faults as they were caught on the schematic alone, in the sign-off run at commit 15d5e17, before the layout existed.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Improvement read
   * - ``a2_width_doubled``
     - M3 and M4 twice as wide
     - -9.7 to -2.7 dB over the 11 corners
   * - ``a2_uncrossed``
     - M3's drain on outn and M4's on outp
     - -3.9 to -2.5 dB over the 11 corners
