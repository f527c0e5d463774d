Tile library
============

The tile library holds the matched primitives that the transconductor is built from. Each cell is drawn by ``gatil`` from a description under ``tiles/``, with every shape placed from the kit's drawing layers and rules. This release holds the common-centroid nfet_01v8 pair, the nfet_01v8 current mirror, the res_high_po resistor array, the cap_mim_m3_1 capacitor array, the pnp_05v5 array, the p-tap guard ring and the n-well guard ring, each at three sizes, and each guard ring also at the least inner area that the rules allow. The n-tap guard ring is built at the size of the transconductor's block and at its least inner area.

Common-centroid pair
--------------------

A pair cell is one or more rows of nfet_01v8 fingers. Each letter of the pattern is one finger, and neighbouring fingers share their diffusion. A unit finger is flipped so that it shares a net with its neighbour, and a dummy finger takes its neighbour's net on the near side, with its gate and far side on ``vss``. Both units have their centroid at the middle of the pattern, and the two rows of the medium and large cells swap the units, so that gradients along and across the rows cancel to first order.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ``outn``, ``outp``
     - metal 2
     - drains of units A and B
   * - ``inp``, ``inn``
     - metal 1
     - gates of units A and B
   * - ``tail1``
     - metal 2
     - common source
   * - ``vss``
     - metal 1
     - body, dummies and the p-tap ring

Every source and drain diffusion carries a column of contacts under a local interconnect strip, and a metal 1 strap rises from it to its net's metal 2 track above the row. The drain current therefore runs in local interconnect only across the width of the finger, and ``outn`` and ``outp`` see the same series resistance whichever track they sit on. Gates are contacted below the row, each on its own net's metal 1 track, inside one nitride poly cut band. Odd rows take their tracks in the reverse order, so that over a pair of rows each drain has the same strap lengths and each gate the same poly lengths. Nets that appear in several rows are joined by metal 1 jumpers on the left of the rows, for the metal 2 tracks, and by local interconnect jumpers on the right, for the gate tracks. A net that is both a drain and a gate, such as a mirror's reference, has its gate tracks joined to its metal 2 tracks by the right-hand jumper, and its port sits on metal 2, so that the drain current does not pass through the jumper. A closed p-tap ring, tied to ``vss``, surrounds the cell with contacts along its whole length, and the ``vss`` metal 2 track lands on it.

Contacts and vias are written as array references of one-cut cells. The netlist has one kit device for each finger, and dummies are netlisted as devices, so that LVS counts them.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - W (um)
     - L (um)
     - Pattern
     - Fingers A, B, D
     - Size (um)
     - GDS (bytes)
     - Area (um\ :sup:`2`)
     - Wiring (fF)
   * - ``pair_small``
     - 1.0
     - 0.25
     - ``DABBAD``
     - 2, 2, 2
     - 5.665 by 6.26
     - 6,774
     - 35.46
     - 5.22
   * - ``pair_medium``
     - 2.0
     - 0.5
     - ``DABBAD`` over ``DBAABD``
     - 4, 4, 4
     - 9.31 by 13.02
     - 10,874
     - 121.2
     - 18.87
   * - ``pair_large``
     - 4.0
     - 1.0
     - ``DABBAABBAD`` over ``DBAABBAABD``
     - 8, 8, 4
     - 17.43 by 16.86
     - 14,696
     - 293.9
     - 42.20

The sizes and GDS bytes come from ``make views`` at commit b569faa, and the area and wiring capacitance from ``signoff run signoff/tiles.toml`` on the same build. Each pair passes the kit's KLayout and Magic rules, LVS against its own netlist, extraction and the LEF check in that run. OpenROAD reads each LEF back with the kit's technology LEF (``make lef-read``), and the size it reads is compared with the drawn one in a cargo test.

The two halves are not perfectly balanced in capacitance. Summed from ``signoff extract signoff/tiles.toml pair_medium pair_large`` at commit b569faa, the wiring capacitance is 5.29 fF on ``outn`` and 5.85 fF on ``outp`` in ``pair_medium``, and 11.55 and 12.12 fF in ``pair_large``, because the ``outp`` jumper lies outermost on the left, beside the ring. The gates are within 0.06 fF of each other (4.95 and 5.01 fF in ``pair_medium``). The one-row ``pair_small`` cannot reverse its tracks, so its ``inn`` poly runs one track pitch further than its ``inp`` poly, and its single ``outp`` strip serves two fingers where ``outn`` has two strips. An rc extraction of ``pair_small`` as drawn now (commit ac211b9) gave 44 and 79 Ohm of effective drain resistance on ``outn`` and ``outp``, and an ngspice DC run of that netlist at tt and 27 C, with 3 kOhm loads and a 0.3 mA tail, put the input offset it causes at 0.034 mV.

Current mirror
--------------

A mirror cell is drawn by the same generator as the pair. The reference unit R is diode-connected on ``bias``, and the output units A and B take their gates from it, with every source on ``vss``. Since neighbouring fingers of different units can share only their source, each unit's fingers sit in pairs around a shared drain, and the single R fingers at the row ends turn their drains outward. The dummies at both ends therefore share ``bias`` and have their far side on ``vss``, so LVS counts them. R, A and B have their centroid at the middle of the cell, and the second row of ``mirror_large`` swaps A and B.

A row whose outer fingers are sources on ``vss``, such as ``DAAAARRAAAAD`` with R's drains shared in the middle, leaves each end dummy with both sides on ``vss``. Such a dummy is drawn and netlisted as a shorted device, and sign-off's LVS drops shorted devices from both the layout and the netlist, so it is not counted. ``tests/cases/mirror_shorted_dummies.tile`` is such a mirror, built by a cargo test. A sign-off run of a scratch configuration that listed only that cell, at commit 9b639a6, passed its DRC, LVS, extraction with wire resistance and LEF check, and Netgen's summary held the merged R and A devices and no dummy.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ``bias``
     - metal 2
     - reference drain and every gate, fed with the reference current
   * - ``outa``, ``outb``
     - metal 2
     - output drains
   * - ``vss``
     - metal 1
     - sources, body, dummies and the p-tap ring

.. list-table::
   :header-rows: 1

   * - Cell
     - W (um)
     - L (um)
     - Pattern
     - Fingers R, A, B, D
     - Size (um)
     - GDS (bytes)
     - Area (um\ :sup:`2`)
     - Wiring (fF)
   * - ``mirror_small``
     - 2.0
     - 0.5
     - ``DRAABBBBAARD``
     - 2, 4, 4, 2
     - 12.19 by 6.79
     - 9,216
     - 82.77
     - 13.08
   * - ``mirror_medium``
     - 4.0
     - 1.0
     - ``DRAABBAABBBBAABBAARD``
     - 2, 8, 8, 2
     - 28.43 by 8.71
     - 13,042
     - 247.6
     - 33.75
   * - ``mirror_large``
     - 4.0
     - 2.0
     - the medium row over ``DRBBAABBAAAABBAABBRD``
     - 4, 16, 16, 4
     - 49.785 by 15.9
     - 24,052
     - 791.6
     - 96.71

The mirror cells are extracted with wire resistance (``parasitics = "rc"``), because their ratio depends on the drop along the source wiring. Sizes and GDS bytes come from ``make views`` at commit 85fa61d, and the rest from ``signoff run signoff/tiles.toml`` on the same build, in which each mirror passes DRC, LVS, extraction and the LEF check.

Mirror ratio
~~~~~~~~~~~~

``benches/mirror.sp`` feeds 25 uA into ``bias`` of ``mirror_medium`` from the supply, holds ``outa`` and ``outb`` at the voltage of ``bias`` and reads their currents. It prints ``ratio_error_pct``, the larger in magnitude of the two outputs' errors against 4 times the reference, beside the currents and ``vbias_v``. The density, 12.5 uA a 4/1 um finger, is that of the transconductor's A1 tail. After extraction, in the sign-off run at commit 85fa61d, the outputs read low at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``bias`` (V)
     - ``outa`` (uA)
     - ``outb`` (uA)
     - Ratio error (%)
   * - tt
     - 0.7414
     - 99.810
     - 99.723
     - 0.277
   * - tt_cold
     - 0.7686
     - 99.779
     - 99.677
     - 0.323
   * - tt_hot
     - 0.7084
     - 99.838
     - 99.764
     - 0.236
   * - ss_cold
     - 0.7861
     - 99.781
     - 99.680
     - 0.320
   * - ss_hot
     - 0.7265
     - 99.840
     - 99.766
     - 0.234
   * - ff_cold
     - 0.7512
     - 99.777
     - 99.675
     - 0.325
   * - ff_hot
     - 0.6903
     - 99.836
     - 99.761
     - 0.239
   * - sf_cold
     - 0.7394
     - 99.779
     - 99.677
     - 0.323
   * - sf_hot
     - 0.6787
     - 99.838
     - 99.763
     - 0.237
   * - fs_cold
     - 0.7979
     - 99.779
     - 99.677
     - 0.323
   * - fs_hot
     - 0.7381
     - 99.839
     - 99.764
     - 0.236

The bench was checked once by hand on the compiler netlist at tt and 27 C (``tests/test_mirror_bench.py``). With each output at the reference voltage, every finger carries the reference finger's 12.5 uA, so each output should carry 8 times that, 100 uA. The run gives 100.000 uA on both and a ratio error of 0.00001%. With ``outa`` held 100 mV above ``bias`` instead, the sum of its fingers' gds at that point (7.76 uS) predicts an error of +0.77%, and the bench prints +0.80%, so the error has the sign of the output current. On the same netlist the reference finger has a gm over drain current of 11.7 per volt, so the errors after extraction at tt correspond to output sources 0.16 and 0.24 mV above the reference's on average.

Resistor array
--------------

A resistor cell is one or more rows of res_high_po segments. Each letter of the pattern is one segment, a p+ poly body of the drawn width and length between two contact heads drawn as the kit draws its device: a 0.19 by 2.0 um contact slot from each end of the body, several side by side where the width holds them, with poly and local interconnect 0.08 um past the slot. The body is marked on the poly resistor layer (66/13), and the p+ implant, the nitride poly cut and the rpm marker cover each row as one shape. Segments sit 0.5 um apart. The segments of a letter, taken in reading order, make its parallel branches of ``series`` segments each, and the segments of a branch run alternately up and down, so that each inner node joins two heads on the same side of the row. A dummy segment at each row end has both heads on ``vss``, so it is a shorted device that sign-off's LVS drops from both sides.

Each head carries a metal 1 pad over an array of mcon, and a metal 1 strap as wide as the pad runs from it to a row of vias on its net's metal 2 track, above the row for upper heads and below it for lower heads. The tracks are 0.46 um wide and a row has one for each net on its heads. A net on several tracks is joined by a metal 1 jumper 0.8 um wide on the left of the rows, with a row of vias on each track, and the ``vss`` tracks land on the ring. A closed p-tap ring, tied to ``vss``, surrounds the cell 0.4 um outside its content and the rpm markers, and the resistor bodies sit on the substrate that it contacts.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ``ra``, ``rb``
     - metal 2
     - ends of unit A
   * - ``rc``, ``rd``
     - metal 2
     - ends of unit B
   * - ``vss``
     - metal 1
     - dummies, body and the p-tap ring

The netlist has one kit device for each segment, named by its fixed width (``sky130_fd_pr__res_high_po_1p41``) with its drawn width and length, and its body on the ring's net.

.. list-table::
   :header-rows: 1

   * - Cell
     - W (um)
     - L (um)
     - Pattern
     - Unit A and B
     - Size (um)
     - GDS (bytes)
     - Area (um\ :sup:`2`)
     - Wiring (fF)
   * - ``resistors_small``
     - 0.69
     - 4
     - ``DABBAD``
     - 2 in series
     - 9.11 by 15.95
     - 8,464
     - 145.3
     - 12.48
   * - ``resistors_medium``
     - 1.41
     - 12
     - ``DABBAD`` over ``DBAABD``
     - 2 in series, 2 in parallel
     - 17.43 by 46.57
     - 18,260
     - 811.7
     - 52.58
   * - ``resistors_large``
     - 2.85
     - 10
     - ``DABBAABBAD`` over ``DBAABBAABD``
     - 8 in series
     - 37.47 by 48.97
     - 37,676
     - 1834.9
     - 162.1
   * - ``resistors_min_narrow``
     - 0.35
     - 0.51
     - ``DABBAD`` over ``DBAABD``
     - 2 in series, 2 in parallel
     - 11.07 by 23.59
     - 14,616
     - 261.1
     - 28.28
   * - ``resistors_min_wide``
     - 5.73
     - 0.51
     - ``DABBAD`` over ``DBAABD``
     - 2 in series, 2 in parallel
     - 43.35 by 23.59
     - 36,694
     - 1022.6
     - 120.1
   * - ``resistors_narrow_single``
     - 0.35
     - 0.51
     - ``A``
     - A only, 1 segment
     - 3.34 by 7.66
     - 3,408
     - 25.58
     - 1.469
   * - ``resistors_narrow_column``
     - 0.35
     - 0.51
     - ``A`` over ``A`` over ``A``
     - A only, 3 in series
     - 5.08 by 20.32
     - 6,056
     - 103.2
     - 6.173

The GDS bytes come from ``make views`` at commit 0c38e11, and the sizes, areas and wiring capacitance from ``signoff run signoff/tiles.toml`` on the same build, in which each resistor cell passes DRC in the KLayout deck and in Magic's full rules, LVS against its own netlist, extraction and the LEF check. ``resistors_large`` chains each unit across both rows, so its fifth segment joins the fourth through a jumper. ``resistors_medium`` is extracted with wire resistance (``parasitics = "rc"``), since its value takes in the drop across the heads, straps and tracks. ``resistors_min_narrow`` and ``resistors_min_wide`` are drawn at the least length, at the narrowest and the widest fixed width. Their GDS bytes, sizes, areas and wiring capacitance come from ``make views`` and ``signoff run signoff/tiles.toml`` at commit 283ab08, in which both pass DRC in both decks, LVS, extraction and the LEF check, and ``make rings`` passes on both. ``resistors_narrow_single`` and ``resistors_narrow_column`` are single columns at the narrowest width, whose rpm marker about the segments alone would be 0.75 um wide, under the 1.27 um of rpm.1a, so the compiler widens it about the column to 1.27 um. Their GDS bytes come from ``make views`` on commit fbe13a6, and their sizes, areas and wiring capacitance from a ``signoff run`` of drc, lvs, pex and lef on those two cells alone on that build, in which both pass DRC in both decks, LVS, extraction and the LEF check. The compiler before fbe13a6 drew them with one rpm.1a error in the KLayout deck on the single segment and three on the column.

Least length
~~~~~~~~~~~~

A res_high_po body is at least 0.51 um long. Magic's full rules hold its resistor body, the xhrpoly type, to 0.35 um in each direction (P+ poly.1a), and Magic's body is 0.16 um shorter than the drawn one, as the ``l=l+0.16`` of its extraction rule shows and the kit generator's devices below measure. A drawn body of 0.5 um is therefore 0.34 um long to Magic and fails, while the kit's KLayout deck passes it.

The bound was found by ``tests/length_sweep.sh``, run with the compiler of commit b5c3f36 from a scratch folder that held a copy of ``signoff/tiles.limits.toml``. It builds one cell of the form of ``resistors_medium`` at each fixed width and at each length from 0.500 to 0.550 um in 5 nm steps, and runs sign-off's DRC on all 55 cells.

.. list-table::
   :header-rows: 1

   * - L (um)
     - Magic's full rules, at every fixed width
     - KLayout deck
   * - 0.500
     - 12 errors of P+ poly.1a, one a segment
     - pass
   * - 0.505
     - 12 errors of P+ poly.1a, one a segment
     - pass
   * - 0.510 to 0.550
     - no error
     - pass

The kit's own Magic device generator gives 0.5 um as its least length, and its devices fail in the same way. ``tests/kit_res_high_po.tcl`` draws one device of each fixed width with that generator at 0.50 and at 0.51 um and runs Magic's full rules on each. Run with ``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/kit_res_high_po.tcl`` on 2026-12-23, every device at 0.50 um had an xhrpoly body 0.340 um long and one error of P+ poly.1a, and every device at 0.51 um had a body 0.350 um long and no error.

Resistor value
~~~~~~~~~~~~~~

``benches/resistors.sp`` holds each unit of ``resistors_medium`` at 0.9 V from end to end and reads its current, and does the same for four kit devices of the drawn segments, 1.41 by 12 um, two in series and two in parallel, in the same deck. It prints ``value_error_pct``, the larger in magnitude of the two units' errors against the kit devices, beside the three resistances. In the sign-off run at commit 0c38e11 both units read high at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit A (Ohm)
     - Unit B (Ohm)
     - Kit devices (Ohm)
     - Error (%)
   * - tt
     - 3062.45
     - 3062.55
     - 3041.58
     - 0.689
   * - tt_cold
     - 2982.02
     - 2982.12
     - 2961.15
     - 0.708
   * - tt_hot
     - 3235.82
     - 3235.92
     - 3214.94
     - 0.652
   * - ss_cold
     - 2959.25
     - 2959.35
     - 2938.38
     - 0.714
   * - ss_hot
     - 3211.08
     - 3211.18
     - 3190.21
     - 0.657
   * - ff_cold
     - 3005.14
     - 3005.24
     - 2984.27
     - 0.703
   * - ff_hot
     - 3260.94
     - 3261.04
     - 3240.07
     - 0.647
   * - sf_cold, fs_cold
     - 2982.02
     - 2982.12
     - 2961.15
     - 0.708
   * - sf_hot, fs_hot
     - 3235.82
     - 3235.92
     - 3214.94
     - 0.652

By hand, a 1.41 um segment of the kit's model is its head term ``rcon`` of 254.77 Ohm and its body term ``rsheet`` of 230.05 Ohm for each um of length, so a 12 um segment is 3015.4 Ohm, and two in series twice in parallel are the same 3015.4 Ohm. The bench on the compiler netlist at tt and 27 C (``tests/test_resistor_bench.py``) gives 3041.6 Ohm for the kit devices and for both units, 0.9% above the hand value, the rest being the model's voltage and temperature terms. The same width and length swapped would give 579 Ohm, and a factor of 2 would be 100% off. The test also draws one segment of a unit twice as long and checks that the bench reports that unit, in either order, by the hand value of +18.6%.

About 20 Ohm of the 21 Ohm that extraction adds at tt lies in the heads. An rc extraction by ``signoff extract`` of a scratch configuration holding one 1.41 by 6 um segment, built at commit 0c38e11, gives 2.1 Ohm between the lower head's device terminal and its port and 11.8 Ohm at the upper head, because the node list of that extraction places the upper terminal at the inner edge of its head and the lower one at its middle. The same extraction gives 4.1 and 24.1 Ohm for a 0.69 um segment and 1.0 and 5.8 Ohm for a 2.85 um one. A unit of short or narrow segments therefore reads further above its kit devices, and the medium cell's 12 um segments keep the error under 0.72% at every corner.

Capacitor array
---------------

A capacitor cell is a grid of cap_mim_m3_1 units, each a capm rectangle w wide and l high on its own metal 3 bottom plate, which extends 0.14 um past the capm (capm.3). Units A and B share the middle of the grid in a common-centroid order, and a ring of dummy units, both plates on ``vss``, surrounds them. The bottom plates of neighbouring columns are 1.2 um apart (capm.2b).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ``topa``, ``topb``
     - metal 4
     - top plates of units A and B
   * - ``bota``, ``botb``
     - metal 4
     - bottom plates of units A and B
   * - ``vss``
     - metal 1
     - both plates of every dummy, and the p-tap ring

Every unit is wired the same way to metal 4 tracks in the channel below its row. The top plate is contacted by a column of three via 3 cuts under a metal 4 tongue, which leaves the capm downwards and drops through a via 3 to a metal 3 piece at least 1.34 um from every capm. The piece runs down to its net's track. The bottom plate leaves through a metal 3 strap from its other side to its own track. Odd columns are mirrored, so that across every gap a piece faces a piece and a strap faces a strap. In each channel the top plate tracks lie nearest the row, then the bottom plate tracks, then ``vss``, and odd rows take the first two groups in reverse order. No unit's top plate track therefore lies next to its own bottom plate track, and over the two middle rows A and B have the same lengths of piece and strap. Metal 3 jumpers left of the grid join the tracks of a net in several rows, and each ``vss`` track ends on the ring's right side through a stack of via 3, via 2 and via.

The top plate is not covered with metal 4. Magic's extraction rules put capm on a plane of its own, ordered above metal 5, so metal 4 over a bottom plate is extracted as wiring capacitance between the plates even where capm lies between them. With metal 4 over the whole capm, as a first build drew it, ``capacitors_medium`` extracted 30.9 fF from ``topa`` to ``bota``, 7.7% of unit A. The via column took 16.3 fF of that away. Most of the remaining 14.6 fF came from tracks of one unit's two plates side by side and from pieces beside their own straps, which the track order and the mirrored columns remove.

.. list-table::
   :header-rows: 1

   * - Cell
     - W (um)
     - L (um)
     - Pattern
     - Units A, B, D
     - Size (um)
     - GDS (bytes)
     - Area (um\ :sup:`2`)
     - Wiring (fF)
   * - ``capacitors_small``
     - 4.0
     - 3.0
     - ``AB`` over ``BA`` in a ring of dummies, 4 by 4 sites
     - 2, 2, 12
     - 27.79 by 34.59
     - 12,594
     - 961.3
     - 34.86
   * - ``capacitors_medium``
     - 8.0
     - 6.0
     - ``ABBA`` over ``BAAB`` in a ring of dummies, 6 by 4 sites
     - 4, 4, 16
     - 62.75 by 46.59
     - 16,436
     - 2,923.5
     - 82.46
   * - ``capacitors_large``
     - 12.0
     - 10.0
     - ``ABBA``, ``BAAB``, ``BAAB``, ``ABBA`` in a ring of dummies, 6 by 6 sites
     - 8, 8, 20
     - 86.75 by 96.75
     - 23,626
     - 8,393.1
     - 242.5

The sizes and GDS bytes come from ``make views`` at commit 1f9f9f1, and the area and wiring capacitance from ``signoff run signoff/tiles.toml`` on the same build, in which each capacitor cell passes DRC, LVS, extraction and the LEF check. ``make rings`` passes on all three cells, and a cargo test checks that every capm lies inside the ring's inner edge.

Capacitor value
~~~~~~~~~~~~~~~

``benches/capacitors.sp`` places two copies of ``capacitors_medium``. In the first, ``topa`` is driven by a 1 V AC source at 1 MHz and the current of ``bota`` is read through a zero-volt source to ground, with every other port grounded. The second does the same for B. The bottom plate's capacitance to the substrate therefore carries no current through the sense source. Four kit cap_mim_m3_1 devices, w=8 and l=6, are driven and read in the same way for each unit. The capacitance is the imaginary part of the current over 2πf, and the bench prints ``value_error_pct``, the larger in magnitude of A's and B's errors against the kit devices, beside each value.

In the sign-off run at commit 1f9f9f1 the extracted cell reads 402.448 fF for A and 402.332 fF for B, against 400.98 fF for the kit devices, so the errors are +0.366% and +0.337%. The figures are the same at all 11 corners, because no corner of the specification sets the capacitor corner and the model has no temperature coefficient. The excess is the extracted wiring capacitance between each unit's own plates, 1.47 fF for A and 1.35 fF for B.

The kit model that sign-off includes gives a unit 2.00 fF/um\ :sup:`2` times (w + 0.15 um) by (l + 0.15 um). For unit A of ``capacitors_medium`` that is 4 × 2.00 × 8.15 × 6.15 = 400.98 fF, 0.37% under the bench's value after extraction, and equal to it on the compiler netlist (``tests/test_capacitor_bench.py``). The area and perimeter form of the kit's reference model, with 2.00 fF/um\ :sup:`2`, 0.19 fF/um and plates 0.025 um narrower, gives 402.41 fF. A factor of 2 would read 200 or 800 fF. Both forms are symmetric in w and l, so the value cannot show a unit drawn with w and l exchanged. Magic reports every unit as w=8 l=6, taking w across the cell. Sign-off's LVS compares the area of a MIM only: in a scratch configuration on the build of commit 3386697, schematics with w=6 l=8 and with w=12 l=4 both matched the drawn 8 by 6 units, while l=6.1 failed. A cargo test therefore checks that every capm of the three cells is w across and l high, and the cells are drawn with w and l unequal so that an exchange would show.

PNP array
---------

A pnp cell is a grid of pnp_05v5 units, one a letter. Each unit is a square p+ emitter of one of the kit's two fixed sizes in an n-well of its own, which is its base. A closed n-tap ring 0.4 um outside the emitter contacts the base, and the well reaches 0.18 um past the ring. The collector is the substrate. A p-tap grid, 0.41 um wide, runs round every site midway between neighbouring wells, which keep the 1.27 um spacing of nwell.2a, and its outer edge is the guard ring of the cell. The pnp marker (82/44) covers the whole grid, so that Magic reads each well as the base of one device. The single unit of a ratio sits at the middle of the pattern, and a ring of dummy units surrounds the active ones, with emitter, base and collector on ``vss``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ``ea``, ``eb``
     - metal 3
     - emitters of units A and B
   * - ``ba``, ``bb``
     - metal 3
     - bases of units A and B
   * - ``vss``
     - metal 1
     - collector of every unit, emitter and base of every dummy, and the p-tap grid

Every site is one instance of a unit cell, ``gatil_pnp_05v5_W3p40L3p40`` or ``gatil_pnp_05v5_W0p68L0p68``, which holds the emitter with its contacts up to a metal 1 pad and the base ring in its well. The unit cell is written once in each GDS file, so a site costs one structure reference. Each active unit is wired the same way. A via on the emitter pad's middle and a via on the middle of the base ring's left side each carry a metal 2 stub up or down to a via 2 on the net's metal 3 track. A row has a track for each emitter and base net of its units, 0.33 um wide at a 0.63 um pitch and spread about the middle of the row, with none on the middle itself, so that no via 2 sits on a via. A row of 0.68 um emitters holds six tracks and a row of 3.4 um emitters ten, and a description that needs more is refused at its row. Metal 2 jumpers left of the grid join the tracks of a net in several rows. A dummy is tied by one metal 1 bridge from the grid across its base ring into its emitter pad, and a unit whose base is on the ring's net is bridged to the grid in the same way.

.. list-table::
   :header-rows: 1

   * - Cell
     - Emitter (um)
     - Pattern
     - Units A, B, D
     - Size (um)
     - GDS (bytes)
     - Area (um\ :sup:`2`)
   * - ``pnp_small``
     - 0.68
     - ``AB`` over ``BA`` in a ring of dummies, 4 by 4 sites
     - 2, 2, 12
     - 18.12 by 16.38
     - 12,302
     - 296.81
   * - ``pnp_medium``
     - 3.4
     - A in the middle of a 3 by 3 block of B, in a ring of dummies, 5 by 5 sites
     - 1, 8, 16
     - 34.81 by 33.91
     - 15,942
     - 1,180.4
   * - ``pnp_large``
     - 3.4
     - A in the middle of a 5 by 5 block of B, in a ring of dummies, 7 by 7 sites
     - 1, 24, 24
     - 48.11 by 47.21
     - 26,598
     - 2,271.3

A site is the emitter plus 3.25 um on a side, 3.93 um for the small emitter and 6.65 um for the large one. The sizes and GDS bytes come from ``make views`` at commit 9c8e367, and the areas from ``signoff run signoff/tiles.toml`` on the same build, in which each pnp cell passes DRC in the KLayout deck and in Magic's full rules, LVS against its own netlist, extraction and the LEF check. ``make rings`` passes on all three cells, with one p-tap ring and an n-tap ring round every emitter.

The netlist has one kit device for each unit, named by its emitter (``sky130_fd_pr__pnp_05v5_W3p40L3p40``), with collector, base and emitter in the kit subcircuit's order. Sign-off's LVS merges the parallel units of a letter and drops the shorted dummies. In an LVS run of a scratch configuration on the build of commit 9c8e367, schematics of ``pnp_medium`` with the base and emitter of A exchanged, with one B unit of the small emitter, and with seven B units all failed against the drawn cell.

The 0.68 um emitter's model has an emission coefficient of 1.028, so its delta-VBE reads 2.8% above kT/q ln N before any other error. The 3.4 um emitter's is 1.0009, so the ratio cells use it, and ``pnp_small`` keeps the small emitter for a compact pair.

Delta-VBE
~~~~~~~~~

``benches/pnp.sp`` forces 2 uA into the emitter of A in ``pnp_medium`` and 2 uA into the joined emitters of the eight B units, with both bases and the collector at 0 V, as in the core of a PTAT reference. It prints ``dvbe_error_pct``, the magnitude of the error of dVBE = v(ea) - v(eb) against kT/q ln 8, beside the two emitter voltages, the base currents, dVBE and kT/q ln 8. The temperature is read from the simulator through a behavioural source, so one deck serves every corner. The error rises with current, since high injection acts first on the single unit, and a scratch sweep of the schematic netlist over the corners, by a script kept outside the repository, read 1.44% at 2 uA a branch and 2.50% at 10 uA at the worst corner.

``pnp_medium`` is extracted with wire resistance (``parasitics = "rc"``), so that the bench reads the drop along the emitter and base wiring. In the sign-off run at commit 5017bff the figure lies between 1.10% at sf_cold and 1.46% at fs_hot, against the 3% limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - dVBE (mV)
     - kT/q ln 8 (mV)
     - Error (%)
   * - tt
     - 54.464
     - 53.785
     - 1.263
   * - tt_cold
     - 42.265
     - 41.779
     - 1.164
   * - tt_hot
     - 72.372
     - 71.345
     - 1.438
   * - ss_cold
     - 42.274
     - 41.779
     - 1.186
   * - ss_hot
     - 72.379
     - 71.345
     - 1.449
   * - ff_cold
     - 42.254
     - 41.779
     - 1.137
   * - ff_hot
     - 72.364
     - 71.345
     - 1.427
   * - sf_cold
     - 42.239
     - 41.779
     - 1.101
   * - sf_hot
     - 72.331
     - 71.345
     - 1.381
   * - fs_cold
     - 42.284
     - 41.779
     - 1.209
   * - fs_hot
     - 72.387
     - 71.345
     - 1.460

At 27 C, kT/q is 25.865 mV and kT/q ln 8 is 53.785 mV. The kit's model of the 3.4 um emitter sets nf to 1.0009, which adds 0.047 mV. The rest follows from the model's Gummel-Poon terms, with is, ise, bf and ikf scaled from the model's 30 C reference to 27 C and each side's emitter voltage found by a short fixed-point iteration on its forced emitter current. The largest term is the reverse Early voltage of 4.3 V. With the collector at the base's potential, it divides the transport current by 1 / (1 - VBE / var), 1.1937 in A at 0.698 V and 1.1759 in a B unit at 0.643 V.

.. list-table::
   :header-rows: 1

   * - Term
     - dVBE (mV)
     - Share of kT/q ln 8 (%)
   * - kT/q ln 8
     - 53.785
     - 100
   * - emission coefficient, nf = 1.0009
     - 0.047
     - 0.088
   * - reverse Early voltage, var = 4.3 V
     - 0.388
     - 0.722
   * - high injection, ikf = 0.389 mA
     - 0.111
     - 0.206
   * - base current, recombination and ideal
     - 0.098
     - 0.183
   * - drops across re and rb
     - 0.018
     - 0.033
   * - total
     - 54.447
     - 101.232

The bench on the compiler netlist at tt and 27 C reads 54.447 mV and 1.232%, with A's emitter at 0.69774 V as by hand (``signoff sim signoff/tiles.toml pnp --schematic`` at commit 0441117). Extraction adds 0.017 mV at tt. A factor of 2 would read 109 or 27 mV, and a swapped ratio reads -54.4 mV. ``tests/test_pnp_bench.py`` holds the simulated dVBE within 2% of nf kT/q ln 8, with nf read from the kit's model file. Its other cases are a 500 Ohm resistor in A's emitter, which adds 1.000 mV and reads 3.09%, a netlist with seven B units, which reads 5.27%, A and B exchanged, which reads 201%, and a missing cell and a cut-off netlist, which both fail without a figure.

Guard rings
-----------

A ring cell is a closed ring of tap around an empty inner area of the given size, 0.41 um wide, with one row of contacts under local interconnect and one row of mcon under metal 1 along its whole length. Each row of cuts is one array reference of a one-cut cell, so a ring of any size writes eight arrays. The p-tap ring has its tap in p+ implant. The n-well ring has its tap in n+ implant, and its n-well covers the ring and the whole inner area, so that a device drawn inside sits in the well that the ring contacts. The n-tap ring has its tap in n+ implant too, but its n-well is a closed band under the tap alone, so that the inner area stays substrate. It is the guard ring tied to ``vdd`` around the whole transconductor, whose nfet arrays sit inside it in their own p-tap rings, and it collects the carriers in the substrate around them. The pair and mirror cells draw their p-tap ring with the same code, 0.4 um outside their content.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring
     - Net
     - Inner area (um)
     - Size (um)
     - GDS (bytes)
   * - ``ptap_ring_min``
     - p-tap
     - ``vss``
     - 0.63 by 0.63
     - 1.7 by 1.7
     - 1,892
   * - ``ptap_ring_small``
     - p-tap
     - ``vss``
     - 10 by 10
     - 11.07 by 11.07
     - 1,942
   * - ``ptap_ring_medium``
     - p-tap
     - ``vss``
     - 30 by 20
     - 31.07 by 21.07
     - 1,942
   * - ``ptap_ring_large``
     - p-tap
     - ``vss``
     - 60 by 60
     - 61.07 by 61.07
     - 1,942
   * - ``nwell_ring_min``
     - n-well
     - ``vdd``
     - 0.63 by 0.63
     - 1.81 by 1.81
     - 1,956
   * - ``nwell_ring_small``
     - n-well
     - ``vdd``
     - 10 by 10
     - 11.18 by 11.18
     - 2,006
   * - ``nwell_ring_medium``
     - n-well
     - ``vdd``
     - 30 by 20
     - 31.18 by 21.18
     - 2,008
   * - ``nwell_ring_large``
     - n-well
     - ``vdd``
     - 60 by 60
     - 61.18 by 61.18
     - 2,006
   * - ``ntap_ring_min``
     - n-tap
     - ``vdd``
     - 1.7 by 1.7
     - 2.95 by 2.95
     - 2,196
   * - ``ntap_ring_block``
     - n-tap
     - ``vdd``
     - 140 by 160
     - 141.25 by 161.25
     - 2,198

The inner area is at least 0.63 um on each side. The implant of each side reaches 0.125 um past the tap into the inner area (psd.5b, nsd.5b), and the implants of opposite sides must keep the 0.38 um spacing of psd.1 and nsd.1 across it. At that size each side still holds a licon and an mcon cut between the corner rows, and the hole in the metal 1 is larger than the 0.14 um\ :sup:`2` of m1.7. ``ptap_ring_min`` and ``nwell_ring_min`` are drawn at it. In a DRC run of a scratch configuration on rings built by the compiler at commit 761a40d, which still took 0.27 um, inner areas of 0.5, 0.6 and 0.625 um square failed psdm.1 or nsdm.1 in the kit's KLayout deck, while 0.63 and 0.8 um square, 0.63 by 20 um and 20 by 0.63 um passed. The number of cuts on a side changes every 0.34 um for licon and 0.36 um for mcon, so every square inner area from 0.63 to 1.4 um in 5 nm steps, 155 of each kind built at commit 9b639a6, was run through DRC in the same way, and all 310 passed.

The n-tap ring's band is 0.84 um wide, the width of nwell.1, and is centred on the 0.41 um tap, so it encloses the tap by 0.215 um on each side, more than the 0.18 um of difftap.10. Its inner edges, 0.215 um inside the inner area, face each other across it, and the space between them must keep the 1.27 um of nwell.2a, which both the kit's KLayout deck and Magic's rules apply across a hole in one well. The inner area of an n-tap ring is therefore at least 1.7 um on each side, and a smaller one is refused at its line. ``ntap_ring_min`` is drawn at it. The sizes and GDS bytes of the two n-tap cells come from ``make views`` at commit 84118e6. In a DRC run of a scratch configuration on cells drawn by the compiler at that commit, n-tap rings with an inner area of 1.695 by 1.7 um and 1.7 by 1.695 um, drawn by ``ring::cell`` past the reader's refusal, failed nwell.2a in both decks, and the ring at 1.7 by 1.7 um passed.

The port is the ring's own net on metal 1. In the sign-off run at commit 85fa61d every ring cell passes DRC, extraction and the LEF check, and so do the two cells at the least size in the run at commit 9b639a6. Sign-off's LVS fails each of them with "the schematic holds no device", because a ring holds none, so those items stay open in ``signoff/pending`` with a 'tool:' reason. ``make ring-lvs`` stands in: it extracts each ring cell with ``signoff extract`` and compares the extraction with the compiler netlist, which must have the same ports and no device on either side. The n-well rings extract with their well capacitance to the substrate, 18.7 fF for the small and 470 fF for the large.

``ntap_ring_block``, ``ntap_ring_min`` and ``ntap_ring_transconductor``, the ring around the transconductor, are listed in ``signoff/tiles.toml``, and in ``signoff run signoff/tiles.toml`` at commit 2c5ca19 they pass DRC in both decks, extraction and the LEF check. Sign-off's LVS fails each with "the schematic holds no device", which stands in the 'tool:' row ``tiles:lvs:ntap_ring_*``, and ``make ring-lvs`` finds the same port and no device in each extraction and netlist at that commit. A sign-off run of drc, pex and lef on the first two alone, on the views of commit 84118e6, gave the same results. ``ntap_ring_block`` extracts 150 fF from ``vdd`` to the substrate in that run. The band's 505.4 um\ :sup:`2` accounts for 60.6 fF of it at the 120 aF/um\ :sup:`2` of n-well in Magic's extraction rules, and the rest comes from the edges of the band and of the ring's local interconnect and metal 1, for which no hand figure was made.

A block that places its arrays inside an n-tap ring keeps them clear of the band. An nfet's diffusion keeps 0.34 um from the n-well (difftap.9), 0.555 um from the tap's inner edge, and its n+ implant keeps 0.38 um from the ring's n+ implant (nsd.1) unless the two merge. With both implants 0.125 um past their diffusion and tap, that puts the diffusion 0.63 um from the tap's inner edge. A p-tap keeps 0.13 um from the n-well (difftap.11), 0.345 um from the tap's inner edge, so an array whose p-tap ring is its outermost shape, with its p+ implant 0.125 um past that tap, keeps its bounding box 0.22 um inside the ring's inner edge. In the DRC run of the scratch configuration at commit 84118e6, ``pair_medium`` and an empty p-tap ring, each inside an n-tap ring at that clearance, passed both decks, and one 5 nm step closer both failed in Magic's rules. Magic's GDS input reads p-well 0.13 um around every tap and diffusion outside the n-well, which cuts the band below its 0.84 um, so Magic reports nwell.1 there rather than difftap.11. A bare n+ diffusion failed difftap.9 in Magic's rules one step inside 0.34 um of the well, and nsdm.1 in the KLayout deck one step inside 0.63 um of the tap's inner edge. Having no p-tap, it also failed LU.2 at both distances. The KLayout deck has neither difftap.9 nor difftap.11.

Closed-ring check
-----------------

``gatil rings GDS CELL`` reads a GDS file back, expands every reference and array, and decides from the layout alone what needs a ring.

* A p-tap is tap under p+ implant outside n-well, and an n-tap is tap under n+ implant in n-well. Tap in neither class fails.
* Every connected piece of tap must be a closed loop, that is, it must enclose an area. Pieces that touch only at a corner are not joined, so a gap of one 5 nm step opens a ring.
* Along every ring, local interconnect and metal 1 cover the whole tap, and every point of it lies within 0.5 um of a licon cut and of an mcon cut that land on the tap.
* Every piece of diffusion must lie inside a closed p-tap ring. A cell with diffusion and no p-tap ring fails with "holds N device diffusions and no ring".
* Every diffusion in an n-well must also lie inside a closed n-tap ring in the same well.
* Every poly resistor body (66/13) and every MIM capacitor (capm) must lie wholly inside a closed p-tap ring. A cell with such bodies and no p-tap ring fails with "holds N resistor or capacitor bodies and no ring".

A missing file, an unknown cell, a GDS that gds21 cannot parse, a reference with a magnification or a rotation off 90 degrees, and a slanted shape on a checked layer each fail. The check prints one line for each fault and a last line with the verdict, and exits with 1 on any fault. ``make rings`` runs it on every built cell, and ``make test`` runs ``make rings``. The cases of ``tests/rings.rs`` draw their layouts from the text files ``tests/cases/rings_*.txt``.

The ``ring_removed`` fault of ``signoff/tiles.toml`` removes the ring line from ``tiles/pair_medium.tile``, rebuilds with ``make views`` and expects ``make rings`` to fail. In the sign-off run at commit 85fa61d it fails with "pair_medium holds 2 device diffusions and no ring". The ``resistor_ring_removed`` fault does the same to ``tiles/resistors_medium.tile``, whose cell holds no diffusion, and expects "resistors_medium holds 12 resistor or capacitor bodies and no ring".

LVS coverage
------------

Sign-off's LVS extracts each cell with Magic and matches it with its netlist in Netgen, after parallel devices and series resistors are merged and shorted devices are dropped from both sides. What it compares depends on the device kind, and the project's own checks cover what it leaves out.

.. list-table::
   :header-rows: 1

   * - Device
     - Compared by sign-off's LVS
     - Left out
     - Project's check
   * - nfet_01v8
     - terminals, and width and length within 1% after the fingers of a unit are merged
     - shorted dummies
     - none yet for a dummy dropped from a layout
   * - cap_mim_m3_1
     - plates, and area within 1%
     - w and l apart
     - a cargo test that every capm is w across and l high, and the capacitor value bench
   * - pnp_05v5
     - terminals, the emitter size, which names the kit device, and the number of units
     - shorted dummies
     - the delta-VBE bench
   * - res_high_po
     - the kit device of each fixed width, and the merged length and width of a series chain
     - the size of a segment, and shorted dummies
     - ``make resistor-sizes``, and the resistor value bench on ``resistors_medium``

``signoff help drawn`` states that resistor bodies are not compared. In LVS runs of scratch configurations on the build of commit b5c3f36, with one segment's line changed in each schematic, Netgen compared the merged chains instead. One segment of ``resistors_small`` at l=3.9 instead of 4 failed, since A's chain read 7.9 um against 8 um, but one segment of ``resistors_large`` at 9.3 instead of 10 um passed, since its chain of eight read 79.3 against 80 um. One segment of ``resistors_medium`` at w=1.2 instead of 1.41, and one of ``resistors_small`` at w=0.5 under the 0.69 um subcircuit, both passed, and so did ``resistors_small`` with a dummy removed from the schematic. The capacitor and pnp rows rest on the LVS runs described under those arrays.

``make resistor-sizes``, which the README describes, compares the extraction of every cell that holds res_high_po devices with its compiler netlist segment by segment. The ``resistor_segment_short`` fault of ``signoff/tiles.toml`` draws the first segment of unit A in ``resistors_small`` 2% short and expects ``make resistor-sizes`` to fail on that cell. In the sign-off run at commit 283ab08 the check read that segment's extraction at l=3.92 and its length error as -2.000%, which is the 0.08 um that the patch takes from 4 um, with the sign of a short segment.

Limits
------

The size limits of a description are given in the README. The finger maxima lie a round step inside the upper edges of the kit's nfet_01v8 model bins, 1010 um wide and 20.2 um long, because ngspice finds no model at those edges with ``ngbehavior=hsa``, which the project's decks and the sign-off benches set. ``tests/test_device_bounds.py`` runs ngspice at the minima, the maxima and the edges against the kit. The finger pitch grows where the gate is shorter than a poly contact head, so that heads on neighbouring fingers keep their spacing, and a pattern with an empty site keeps the diffusion spacing across the gap. A pattern in which two neighbouring units share no net is refused, and a device array takes only a p-tap ring. A cell name is at most 32 characters, the bound of a GDS structure name, so that the name stays legal in every view and every view's file name stays short.
