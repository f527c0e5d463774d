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
     - differential input, DC-coupled, common mode set by the driving stage
   * - outp, outn
     - output
     - differential output
   * - ibias1, ibias2
     - input
     - reference currents of the A1 and A2 tails, into the block
   * - vdd, vss
     - supply
     - 1.8 V and ground

Operating conditions
--------------------

The benches read the reference currents, the input common mode, the tone amplitude, the load capacitance and the mirror ratio from ``benches/conditions.spice``, which ``make`` writes from ``design/sizing.toml`` with ``python -m analysis.conditions``. The reference currents come from ideal sources fed from ``vdd``, so the supply current counts them. The A1-only and A2-only cases set ``ibias2`` or ``ibias1`` to zero.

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

The tracks are drawn on metal 3 along the axis and on metal 2 and metal 1 where they meet the parts. Tail 1's trunk, 1 um wide, runs on the axis from its mirror to A1's sources, and tail 2's two trunks run either side of it. The inputs run from the bottom edge to both pairs' gates, inp left of the axis and inn right of it at the same distance, so both halves' trunks have equal lengths. The outputs run from A2's and A1's drains up to the loads' ends and on over the loads, where they turn in to the axis and leave on metal 2 as a pair to the top edge, with a ``vss`` track beside each, a ``vss`` strip on metal 1 below and one on metal 3 above. The references leave at the bottom edge, ``vss`` joins the parts' rings across the gaps on metal 1 and leaves at the bottom edge on metal 3, and ``vdd`` runs from the loads to the ring's top side and the top edge. The pins are on the tracks' ends at the edges, in the order of the schematic's symbol. Each half of the routing is the mirror image of the other about the axis, except the two references, which leave on opposite sides, and the parts' own jumpers, which the primitives draw on their left.

``python -m analysis.floorplan`` (``make floorplan``) writes the block's description and its ring from the parts' LEF views: the parts' places, 1.5 um apart and 2 um inside the ring, 5 um of the ring's inner area above the loads for the output pair, and the tracks from the positions of the parts' strips. ``tests/test_floorplan.py`` holds the committed descriptions equal to its output.

``make`` builds the block's own cell into ``build/block/transconductor.gds`` (7,116 bytes) and merges it with its parts' files into ``build/gds/transconductor.gds`` (132,158 bytes), which sign-off reads. In ``signoff run signoff/tiles.toml`` at commit 2c5ca19 the block passes DRC, LVS against the compiler's netlist (189 devices and 8 ports), extraction (465.9 fF of wiring) and the LEF check (30.735 by 115.5 um, 3549.9 um\ :sup:`2`), and each part passes on its own, the ring's LVS standing in the 'tool:' row of every ring cell. In ``signoff run signoff/transconductor.toml`` at the same commit it passes DRC and LVS against ``build/xschem/transconductor.spice`` (185 devices, the mirrors' shorted dummies dropped), and ``make rings`` passes on it with 5 p-tap rings and 1 n-tap ring. ``make resistor-sizes`` finds the load's six segments and two shorted dummies equal in length to the compiler's netlist.

Results after extraction
------------------------

With the layout present, sign-off extracts ``build/gds/transconductor.gds`` with its wiring capacitance and runs every row on that netlist. In ``signoff run signoff/transconductor.toml`` at commit 2c5ca19 every binding row is met at every corner it is asked at. The model rows are not measured, since the Verilog-A model and its bench are not built. The schematic's figures beside the extracted ones, and the extraction with wire resistance, are not tabled yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst after extraction
     - At
   * - ``supply_current``
     - at most 2.2 mA
     - 1.046 mA
     - sf_cold
   * - ``gain``
     - at least 6 dB
     - 7.45 dB
     - ss_hot
   * - ``bandwidth``
     - at least 300 MHz
     - 436.7 MHz
     - fs_hot
   * - ``improvement``
     - at least 10 dB
     - 10.93 dB
     - ff_cold
   * - ``imd3``
     - at most -50 dBc
     - -55.03 dBc
     - ff_cold
   * - ``improvement_yield``
     - at least 0.9
     - 1 (40 of 40)
     - tt
   * - ``prediction``
     - at most 3 dB
     - 1.40 dB
     - tt
   * - ``slope_a1``
     - at most 1 dB
     - 0.171 dB
     - ff_cold
   * - ``slope_a2``
     - at most 1 dB
     - 0.196 dB
     - sf_cold
   * - ``slope_composite``
     - at most 1 dB
     - 0.641 dB
     - ff_cold
   * - ``improvement_typical`` (stretch)
     - at least 20 dB
     - 13.42 dB, missed
     - tt
   * - ``offset_3sigma`` (stretch)
     - within 5 mV
     - -13.6 to +13.3 mV, missed
     - tt

Results on the schematic
------------------------

Until the layout exists every row of the specification is measured on the schematic's netlist, as sign-off's item ``ROW/schematic``. The tables below come from ``signoff run signoff/transconductor.toml`` at commit 15d5e17, on the design adopted by the sizing search at commit cf185aa (``doc/sizing.rst``), and ``python -m analysis.corner_table`` writes them into ``doc/schematic_results.rst`` from that run's ``spec/values.csv`` and the dc bench's run logs. Every binding row is met at every corner it is asked at. The prediction row reads 1.57 dB at tt, inside the row's 3 dB and the sizing's 2.5 dB budget, and the sizing run's own decks give 1.53 dB there. The prediction row is asked at tt only, and the mismatch rows run at tt. The stretch row ``improvement_typical`` reads 13.8 dB at tt against 20 dB and is missed, since A2 now undercancels at every corner.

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
