Design review
=============

The table keeps each finding of the architecture's design review with its failing case, severity, the fix, and the test or run that covers it.
A finding whose test or run does not exist yet stands in ``signoff/pending`` as a project row, with the key given in the Status column.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 16 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - 1
     - The first estimates were made with starved tails.
       At an input common mode of 1.1 V, tail1 sat at 0.11 to 0.18 V, below the tail's Vdsat, and the mirrors gave 76 to 89% of N times the reference.
       The quoted 0.83 to 0.86 mA and 12.6 to 29.5 dB therefore do not belong to the named currents.
     - high
     - The tail voltage is budgeted 50 mV above Vdsat at ss cold.
       The dc bench reports each tail current against N times its reference, and the first estimates are marked as made with starved tails.
     - Tail currents of the dc bench at every corner, and the headroom table under Corners in ``doc/sizing.rst``, which also gives each tail current against N times its reference.
     - closed on the schematic: the dc bench reports each tail against N times its reference at the 11 corners in ``signoff run signoff/transconductor.toml`` at commit cb0f968, 0.92 to 0.96 (``doc/transconductor.rst``); the tails after extraction are not tabled yet
   * - 2
     - The output common-mode floor of 0.85 V does not protect the improvement.
       At ff 125 C the improvement is 14.3 dB at 0.97 V, 11.0 dB at 0.92 V and 6.4 dB at 0.85 V, because the drain-side nonlinearity of A1 is not cancelled.
     - high
     - The output common mode is chosen for distortion and proved by the improvement at the hot corners.
       The saturation margin is kept only as a floor.
     - The section Output common mode at the hot corners in ``doc/sizing.rst``, the improvement row at every corner, and the improvement at the crossings of the passive sets in ``doc/crossings.rst``.
     - closed on the schematic: the improvement row is met at the 11 corners in ``signoff run signoff/transconductor.toml`` at commit cb0f968, least 15.7 dB at ss_hot, and at the 22 crossings of the passive sets in ``make crossings`` at commit c49ac0c, least 14.49 dB at ss_hot_low, where the output common mode at ff_hot_high is 0.886 V; on the extracted layout the row is met at the 11 corners in ``signoff run signoff/transconductor.toml`` at commit 2c5ca19 (``doc/transconductor.rst``, Results after extraction)
   * - 3
     - Gain and headroom leave almost no window for the load.
       The 6 dB gain row at ss 125 C needs R of at least 2.81 kOhm, while the 0.85 V floor allows at most 2.82 kOhm, so 9.5 dB nominal cannot be reached.
     - high
     - The gain target is 6.5 dB at the worst corner.
       The sizing trades gm per current, L, R and common mode together, with the output common mode set as in finding 2.
     - The section Load at the hot corners and the gain budget in the Budgets table of ``doc/sizing.rst``, the gain row at every corner, and the gain at the crossings of the passive sets in ``doc/crossings.rst``.
     - closed on the schematic: the gain row is met at the 11 corners in ``signoff run signoff/transconductor.toml`` at commit cb0f968, least 7.21 dB at ss_hot, and at the 22 crossings in ``make crossings`` at commit c49ac0c, least 6.05 dB at ss_hot_low, 0.05 dB over the row; on the extracted layout the row is met at the 11 corners in ``signoff run signoff/transconductor.toml`` at commit 2c5ca19 (``doc/transconductor.rst``, Results after extraction)
   * - 4
     - Zeroing one tail moves the drains of the other pair, A1 by 0.19 V and A2 by 0.66 V, and A1 alone swings 4.5 dB more.
       At L = 0.5 um the predicted composite misses the simulated one by 5 to 34 dB near the tt null, so the prediction row fails where the sizing places tt.
     - high
     - Both pairs use L of 1 um or more.
       A prediction error of 2 dB or less at tt is a constraint of the sizing, tt is kept off the exact null, and the study records the error against the depth of cancellation.
     - Prediction row at tt, and the section Prediction against depth in ``doc/sizing.rst``. The search keeps only A2 currents with 2 dB or less of prediction error at tt.
     - closed on the schematic: the prediction row reads 2.77 dB at tt in ``signoff run signoff/transconductor.toml`` at commit cb0f968, inside the row's 3 dB but over the 2 dB budget that the sizing run's decks met with 1.41 dB; on the extracted layout the row is met at the 11 corners in ``signoff run signoff/transconductor.toml`` at commit 2c5ca19 (``doc/transconductor.rst``, Results after extraction). Row S1 below records what the table shows.
   * - 5
     - A cancellation budget of 2.5 dB gives only 5.0 to 7.5 dB of improvement, because the composite has 4.5 dB less gain than A1 alone.
     - high
     - The window on A2's third-order product relative to A1's is -1.8 to +1.5 dB for 10 dB, -2.35 to +1.85 dB for the 8 dB floor and 0.5 dB for the 20 dB stretch.
       The sizing tests the improvement directly.
     - The improvement at every corner in the Corners and Budgets tables of ``doc/sizing.rst``, and the ``improvement`` and ``improvement_yield`` rows.
     - closed on the schematic: the improvement row is met at the 11 corners and the improvement_yield row with 40 of 40 samples in ``signoff run signoff/transconductor.toml`` at commit cb0f968
   * - 6
     - The closed-ring check took its list of rings from the description that the ``ring_removed`` fault edits.
       With the ring deleted it checked nothing and passed.
     - high
     - The check finds what needs a ring from the layout itself.
       Every MOS diffusion must lie inside a closed p-tap ring, and a cell with devices and no ring fails.
     - The ``ring_removed`` fault of ``signoff/tiles.toml`` through ``make rings``, and the cases ``device_without_a_ring_fails``, ``five_nm_gap_in_one_side_opens_the_ring`` and ``built_pair_passes_and_fails_once_its_ring_is_removed`` of ``tests/rings.rs``.
     - closed: the fault and the cases pass in the sign-off run and ``cargo test`` at commit 85fa61d
   * - 7
     - The ``dummy_dropped`` fault could not be planted.
       Every edit that drops a dummy finger breaks a parser rule (unequal rows, no end column, a letter with no unit), and the build crash that follows is no catch.
       Mirror dummies beside vss are shorted, and LVS drops them.
     - medium
     - The pattern has an empty site ``.``, so a dummy can be replaced by a gap.
       The fault is planted in a pair, whose dummies sit on outp and outn, with ``build = "make"``.
     - The ``dummy_dropped`` fault on lvs, and a test that the patched pattern builds.
     - closed: the ``dummy_dropped`` fault of ``signoff/transconductor.toml`` replaces the left dummy of ``pair_a1``'s second row, beside a drain on outp, with an empty site, and fails lvs against the schematic's netlist in ``signoff run signoff/transconductor.toml`` at commit 2c5ca19; ``tests/test_dummy_dropped.py`` builds the patched pattern and the block, with one dummy fewer on outp
   * - 8
     - The slope rows need a lower numerical floor.
       A composite of -80 dBc reads -100 dBc at the bottom of the sweep, only 10 dB above a floor of -110 dBc, and the fixed-slope fit then errs by 1.06 dB.
       At the exact null the composite is fifth order (free slope 4.6), and the fixed fit misses by 7 dB.
     - medium
     - The floor is -130 dBc or lower at the lowest amplitude, and a bench refuses a product within 20 dB of its measured floor.
       The tt corner is kept off the null.
     - Slope rows, and the spectrum test cases of a product within 20 dB of the floor in ``tests/test_spectrum.py``, which must be refused.
     - closed for the floor: the slope bench refuses a product within 20 dB of its measured floor, and slope_a1 and slope_a2 are met at the 11 corners in ``signoff run signoff/transconductor.toml`` at commit cb0f968. slope_composite missed at 7 of 11 corners there for another reason, the fifth order that the cancellation left on the design recorded then. On the adopted design all three slope rows are met at the 11 corners on the extracted layout in ``signoff run signoff/transconductor.toml`` at commit 2c5ca19, slope_composite at most 0.64 dB at ff_cold
   * - 9
     - The temperature coefficient of res_high_po, about +0.5e-3 per K or +5.5% at 125 C, was left out.
       A load of 3.2 kOhm at 27 C becomes 3.38 kOhm hot, which gives 294 MHz with 160 fF and lowers the output common mode by about 50 mV.
     - medium
     - Every estimate uses the kit model for the loads.
       R is bounded at 125 C, which is about 3.1 kOhm at 27 C for 160 fF.
     - Bandwidth row at the hot corners, the budget of R at 125 C with 160 fF in the Budgets table of ``doc/sizing.rst``, where every estimate takes the load from the kit model, and the bandwidth at the crossings of the passive sets in ``doc/crossings.rst``.
     - closed on the schematic: the bandwidth row is met at the 11 corners in ``signoff run signoff/transconductor.toml`` at commit cb0f968, least 416 MHz at fs_hot, and at the 22 crossings in ``make crossings`` at commit c49ac0c, least 369 MHz at fs_hot_high, with the loads from the kit model
   * - 10
     - The values that set the cancellation, ibias1, ibias2 and the input common mode, were held only in the benches.
       A 10% change in I2 moves the improvement by 7 to 11 dB, and the equality test of sizes would not see a stale bench.
     - medium
     - The benches read these values from a file generated from ``design/sizing.toml``.
       The equality test includes them, and the datasheet lists them as operating conditions.
     - Equality test of the schematic, the description, the sizing record and the bench conditions.
     - open: pending row gatil:review:10 (``benches/conditions.spice`` is generated by ``make``, and ``tests/test_schematic.py`` holds the schematic, the sizing record and the conditions equal; the description is not built)
   * - 11
     - A guard ring drawn with one boundary for each contact reaches 50 KB at about 140 um of perimeter.
       A ring around the whole transconductor would therefore break the limit for each cell.
     - medium
     - Contact rows are arrays (AREF) of a one-contact cell, and the ring check expands arrays and references.
     - ``the_largest_ring_and_a_far_larger_one_stay_under_the_limit`` of ``tests/drawing.rs`` (1,942 bytes for the 60 by 60 um ring and under 4,000 for a ring around 1 mm square), and the ring cells in ``signoff/tiles.toml``.
     - closed for size: the test passes at commit 85fa61d, and the ring cells pass DRC, extraction and LEF there; their LVS stands in the 'tool:' rows ``tiles:lvs:ptap_ring_*``, ``tiles:lvs:nwell_ring_*`` and ``tiles:lvs:ntap_ring_*``. The n-tap ring around the transconductor, ``ntap_ring_transconductor``, 30.735 by 115.5 um, is a GDS file of 2,206 bytes from ``make`` at commit 2c5ca19, and passes DRC and extraction in ``signoff run signoff/tiles.toml`` there
   * - 12
     - W2 = 6 um written as a single nf = 4 instance at L = 0.5 um stops ngspice 45, because Pclm falls below zero in one model bin.
     - low
     - Netlists write one instance for each finger and put no m= on a subcircuit of the project's own.
     - Compiler netlist tests, and every bench run.
     - closed: the schematic writes one kit device a finger as a vector instance, ``python -m analysis.schematic`` refuses m, mult or nf other than 1, and every bench of ``signoff run signoff/transconductor.toml`` at commit cb0f968 ran. The block's compiler netlist instances each part's subcircuit once, with one kit device a finger in the part, and the dc, ac, twotone, slope and offset benches of ``signoff run signoff/transconductor.toml`` at commit 2c5ca19 ran on the extracted netlist of the layout; the vamodel bench is not built
   * - 13
     - The offset stretch row is out of reach at these areas.
       The 3 sigma offset is about 17 mV against 5 mV, from an input-pair sigma of 4.6 mV and a load sigma of 3.2 mV.
     - low
     - The row is kept as a stretch row and printed as unmet, and the sizing study gives the area it would need.
     - The ``offset_3sigma`` row, and the section Offset in ``doc/sizing.rst``, which gives the estimate from 40 mismatch samples, a hand estimate and the area the row would need.
     - closed as covered: the offset bench reads -11.4 to +9.2 mV as mean less and plus three sigma over 40 samples in ``signoff run signoff/transconductor.toml`` at commit cb0f968; the unmet stretch row stands in the pending row gatil:spec:offset_3sigma
   * - 14
     - The output common mode of 0.77 to 0.94 V cannot bias the block's own input, which the gm-C low-pass of the next release needs.
     - low
     - Recorded for the next release, which chooses a level shift or sets both common modes together.
     - None in this release.
     - Recorded for the next release. It has no test in this release and needs no pending row.

Reviews of changes
------------------

The pair cells route their sources and drains on metal 1 straps up to metal 2 tracks, where the first plan of the crate drew from the layers up to metal 1 only. The change was drawn first and reviewed before it landed, by a review given only the requirements and the change, which built commit ac211b9 and the earlier local interconnect version (commit 1814350) side by side. Its findings and what was done with them:

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 16 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - C1
     - A net that is both a drain and a gate, such as a mirror reference with d=g=bias1, was left in two pieces: its metal 2 tracks and its metal 1 gate tracks were never joined, and the build gave no error.
       A mirror-like cell ``DRAARD`` failed LVS with 4 nets in the layout against 3 in the schematic, where the local interconnect version passed.
     - high
     - The right-hand local interconnect jumper now also reaches the net's metal 2 tracks, through a metal 1 pad and a via, and the port sits on metal 2.
     - Cargo test ``every_net_is_one_piece_and_no_two_nets_touch`` with the case ``diode_unit``, which fails with the drawing code from before the fix. A scratch sign-off run of ``case_diode_unit`` at commit b569faa passed drc, lvs, pex and lef; it is not part of CI.
     - fixed
   * - C2
     - The issue names the layers up to metal 1, and the pair now draws via 1 and metal 2 as well.
     - medium
     - Kept. In the review's rc extractions the effective drain resistance of ``pair_medium`` fell from 126 and 153 Ohm on ``outn`` and ``outp`` to 20.6 and 20.7 Ohm, and the gain lost to wiring in ``pair_large`` with 3 kOhm loads fell from 2.7% to 0.2%.
     - The review's rc extractions and ngspice DC runs at tt and 27 C.
     - kept, a deviation from the issue's list of layers
   * - C3
     - Every row stacked its tracks in one order, so the ``outp`` straps were 0.96 um longer in every row and its track lay beside ``vss``.
       Total capacitance was 11.47 and 12.62 fF on ``outn`` and ``outp`` in ``pair_medium``, and 32.04 and 34.25 fF in ``pair_large``.
     - low
     - Odd rows take their tracks in reverse. The wiring capacitance in ``signoff extract`` at commit b569faa is 5.29 and 5.85 fF in ``pair_medium`` and 11.55 and 12.12 fF in ``pair_large``; the rest comes from the ``outp`` jumper lying outermost, beside the ring.
     - Cargo test ``odd_rows_take_their_tracks_in_reverse``.
     - reduced; the remaining 0.6 fF is a known imbalance
   * - C4
     - ``inp`` took the gate track nearest the row in every row, so each B finger's poly ran 0.48 um further: 292 against 338 Ohm of gate resistance a finger in ``pair_medium``.
     - low
     - Odd rows take their tracks in reverse. The gate wiring capacitance at commit b569faa is 4.95 and 5.01 fF on ``inp`` and ``inn`` in ``pair_medium``. The one-row ``pair_small`` keeps 317 against 409 Ohm.
     - Cargo test ``odd_rows_take_their_tracks_in_reverse``.
     - fixed in the two-row cells; ``pair_small`` keeps it
   * - C5
     - In ``pair_small`` the effective drain resistance is 44 Ohm on ``outn`` and 79 Ohm on ``outp``, because in one ``DABBAD`` row ``outp`` has one strip for two fingers and ``outn`` two strips.
     - low
     - None. The review's DC run put the input offset it causes at 0.034 mV, against the plan's 17 mV at 3 sigma.
     - The review's rc extraction at commit ac211b9.
     - known, inherent to a one-row pattern

Findings of the sizing study
----------------------------

The sizing study, ``doc/sizing.rst`` as written by ``python -m analysis.sizing`` at commit 1e5eaba, met every budget on its schematic-level decks but the offset stretch row. That run draws each load as the two series segments of its common-centroid array and every dummy of the layout, and it chose a new design (A1 20 and A2 12 fingers, 500 uA in A1's tail, 1.1 V input common mode); the earlier run at 44fabcb had single-device loads. Two of its tables show weaknesses that the budgets do not, and they are kept here. The re-sizing over the crossings of the passive sets, ``python -m analysis.sizing --crossings`` at commit 1d01f41, then changed the load and A2's current (``doc/crossings.rst``), and ``doc/sizing.rst`` now comes from that run. The rows give the figures of both runs where they differ.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 16 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - S1
     - The prediction error at tt is 1.78 dB at the chosen A2 current of 143.2 uA, inside the 2 dB budget, but 6.03 dB at 5% more A2 current and 8.66 dB at 5% less.
       The one-pair runs put the null at 0.90 times the chosen current, and the composite is deepest at 1.05 times it, so the budget holds only where the predicted and simulated curves cross.
       In the re-sizing run at 1d01f41 the error is 1.41 dB at 149.1 uA, 5.53 dB at 5% more and 13.04 dB at 5% less, and the sign-off bench at commit cb0f968 reads 2.77 dB.
       On the design adopted by the search at cf185aa, where A2 undercancels at every corner, the error is 1.53 dB at 172.8 uA, 1.33 dB at 5% more and 1.81 dB at 5% less, and the sign-off bench at commit 15d5e17 reads 1.57 dB.
     - medium
     - None in the sizing. The prediction row at tt is measured on the extracted layout, and a shift of the composite by a few percent of A2 current there takes the error past the row's 3 dB.
     - The section Prediction against depth of ``doc/sizing.rst``, and the prediction row at tt.
     - closed: the prediction row reads 1.40 dB at tt on the extracted layout in ``signoff run signoff/transconductor.toml`` at commit 2c5ca19, against 1.57 dB on the schematic at 15d5e17
   * - S2
     - The improvement at the hot corners falls fast with the load value, because the output common mode moves with it.
       At 7.5% more load the improvement is 11.1 dB at ff_hot and 10.7 dB at sf_hot, and at 15% more it is 4.0 and 3.5 dB, in the grid run at 1e5eaba.
       The specification's corners hold the resistors at their typical value, so no row sees a spread of the sheet resistance, while the kit's high set raises the load by 13.6%.
     - medium
     - The crossings study runs the shortest benches with both passive sets at every corner, and the re-sizing over the crossings lowered the load to 2.467 kOhm at tt.
       In its run at 1d01f41 the improvement at 15% more load is 19.7 dB at ff_hot and 19.9 dB at sf_hot, and the gain at 15% less is 6.32 dB at ss_hot.
       A tuning bias from the PNP and resistor primitives, which sets the tail currents against the load's own sheet resistance, stays for the next release.
     - The section Load at the hot corners of ``doc/sizing.rst``, and ``make crossings`` in ``doc/crossings.rst``.
     - closed on the schematic: every binding row that the shortest benches measure is met at the 22 crossings in ``make crossings`` at commit c49ac0c, the tightest being the gain, 6.05 dB at ss_hot_low; the crossings on the layout are not run, since it is not built

Undercancelled at every corner
------------------------------

The architecture's budgets were changed for the repair of the sizing (the design review's fifth turn): A2 undercancels at every corner and crossing, the composite's 3:1 fit error is at most 0.7 dB, the improvement at least 12 dB at the corners and 10 dB at the crossings, the composite IMD3 -52 dBc or better, the gain 6.5 dB at the worst corner and 6 dB at every crossing, and the prediction at most 2.5 dB at tt. The search that answers these rows is ``python -m analysis.sizing`` at commit cf185aa (``doc/sizing.rst``), and its design is signed off on the schematic in ``signoff run signoff/transconductor.toml`` at commit 15d5e17 and run at the crossings with ``make crossings`` at commit a2c203d (``doc/crossings.rst``).

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 16 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - U1
     - On the pairs recorded before the repair no value of ibias2 alone met the budgets: a 0.7 dB fit needed 48 uA of ibias2 or more, 12 dB of improvement at ff_cold 48.5 uA or less, and the gain at ss_hot fell to 6.1 dB.
     - high
     - The search varies A1's and A2's fingers, A2's length, the A1 tail current, the load and the input common mode, ranks by the budgets and then by the specification's rows, and adopts the candidate with the greatest least margin over the rows where none holds every budget. In the run at cf185aa both lengths stay at 1 um; an earlier run of the same search, not committed, had A2 at 1.5 um as well, and no candidate with it had a null.
       No candidate of the 24 held every budget. The adopted one (A1 24 and A2 11 fingers, 750 uA in A1's tail, 172.8 uA in A2's, 0.97 V input common mode) meets every row at every corner and crossing in the search's decks, with 0.23 dB of least margin (gain 6.23 dB at ss_hot_low).
       Two budgets give way: the improvement at tt_cold, ff_cold and sf_cold is 11.8, 11.1 and 11.2 dB against 12 dB, and the tails' headroom at ss_cold is -14 and 35 mV against 50 mV.
     - ``python -m analysis.sizing`` at cf185aa, and ``signoff run signoff/transconductor.toml`` at 15d5e17 on the schematic.
     - closed on the schematic: every binding row is met at the 11 corners in the sign-off run at 15d5e17, ``slope_composite`` at most 0.65 dB at ff_cold; the budgets that give way stand in ``signoff/pending`` as gatil:review:U1
   * - U2
     - A prediction budget of 2 dB contradicted 12 dB of improvement, since the one-pair runs move the output common mode.
     - high
     - The prediction budget is 2.5 dB on the schematic at tt. The search's decks give 1.53 dB at tt for the adopted design.
     - The prediction row at tt in ``signoff run signoff/transconductor.toml`` at 15d5e17 on the schematic, and at 2c5ca19 on the extracted layout.
     - met on the schematic with 1.57 dB at tt in the sign-off run at 15d5e17, and on the extracted layout with 1.40 dB at tt in the sign-off run at 2c5ca19
   * - U3
     - The low-supply crossing ff_hot_1v62 was not in the search, and the A2 current that undercancels ff_hot at 1.8 V gave about 8.3 dB of improvement there.
     - high
     - ff_hot_1v62 is a crossing of the search, held to the specification's rows and the crossings' budgets. The search's decks give 10.8 dB of improvement and 8.08 dB of gain there for the adopted design, and the DC screen of the second stage runs it for every candidate.
     - ``make crossings`` at a2c203d.
     - closed on the schematic: ``ff_hot_1v62`` meets every binding row in ``make crossings`` at a2c203d, with 10.86 dB of improvement and 8.03 dB of gain
   * - U4
     - At 12 dB of improvement at ff_cold the composite IMD3 reads -53.7 dBc, near the -50 dBc row.
     - medium
     - An IMD3 budget of -52 dBc at every corner and crossing. The search's decks give -54.8 dBc at worst, at ff_cold_low, for the adopted design.
     - The imd3 row at the 11 corners in ``signoff run signoff/transconductor.toml`` at 15d5e17, and ``make crossings`` at a2c203d.
     - met on the schematic: -55.6 dBc at worst, at ff_cold, at the 11 corners in the sign-off run at 15d5e17, and -55.19 dBc at worst, at ff_cold_low, in ``make crossings`` at a2c203d; the run after extraction is not made
   * - U5
     - The risk row credited the next release's tuning bias with following the null, but that bias scales both references together.
     - low
     - The architecture's risk row says that following the null needs a reference for A2 with its own temperature coefficient. No such bias is built.
       For the adopted pairs the null is at 126.0 uA of A2 current at 27 C and 147.7 uA at 125 C, and A2 undercancels at every current of the first stage's ladder at -40 C; the review gave about 140 and 164 uA at -40 and 125 C for the pairs recorded before.
     - The tracking crossings of ``make crossings`` at a2c203d.
     - open: no tracking bias is built, and with tracking references ff_cold_high_tracking and sf_cold_high_tracking miss the improvement row with 9.72 and 9.93 dB, listed as gatil:crossings:ff_cold_high_tracking and gatil:crossings:sf_cold_high_tracking

Sign-off on the extraction
--------------------------

The change reviewed: ``signoff/transconductor.toml`` extracts with wire resistance by default and solves with KLU, CI's sign-off passes ``-D parasitics=c``, since the spec group on the extraction with wire resistance does not fit CI's hour, and the ``make extraction-*`` targets run that extraction outside CI. The review worked its cases on the runs of commits e6a2660 and 1dcaf55 and on its own runs of the same commands on one core, which are not committed.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 16 16

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - E1
     - CI's sign-off reports more than twice the bandwidth margin that wire resistance leaves: 436.7 MHz against 359.0 MHz at fs_hot, 78 to 111 MHz lower at every corner.
       The inputs' wiring puts each gate 240 to 1280 Ohm from its port, and with the inputs' resistors shorted the bandwidth at tt comes back from 372.8 to 458.3 MHz.
     - medium
     - The bandwidth row is run with wire resistance at every corner outside CI, and the class of the inputs' resistance is traced in ``doc/transconductor.rst``. A layout with gate straps on the pairs is left to the closing of the rows after extraction.
     - ``make extraction-rc-all`` at b7ef047, ``make extraction-classes`` at 8c4e145.
     - open: met with 358.3 MHz at fs_hot on the layout of 86b78c2 (``make extraction-rc-all``), listed with the other figures in ``gatil:extraction:rc``
   * - E2
     - The corners of the first comparison, tt, ff_cold and sf_cold, are those where wire resistance raises the improvement. At the hot corners it lowers it, by 2.08 dB at ss_hot and 2.02 dB at fs_hot, and the least improvement with wire resistance is at fs_cold.
     - medium
     - The twotone bench runs with wire resistance at all 11 corners, and the parasitic classes at ss_hot and fs_hot as well.
     - ``make extraction-rc`` at e6a2660, and the command of ``make extraction-rc-twotone`` run at the same commit.
     - closed for the twotone rows: on the layout of 86b78c2 wire resistance raises the improvement at every corner, least 11.66 dB at ff_cold; the slope bench with wire resistance is run at tt, ff_cold and sf_cold
   * - E3
     - The dc bench's ``tail1_v`` with wire resistance is read at the pairs' end of the tail wiring and rises by about 10 mV, while the mirror devices' own drain-source voltage falls by about 20 mV: 81 to 90 mV at ss_cold, 76 to 84 mV at fs_cold, against 102 and 95 mV with capacitance alone.
     - medium
     - ``doc/transconductor.rst`` says where the figure is read and restates the headroom with the mirror's own voltage. The dc bench cannot name the mirror's terminals in an extraction.
     - The review's operating point of the extraction of commit 1dcaf55 with the tail devices' terminals printed, and the same on the extraction of 86b78c2.
     - open: on the layout of 86b78c2 the mirror's own voltage is 98.5 to 99.4 mV at ss_cold and 91.7 to 92.6 mV at fs_cold, and the headroom budget gives way by about -17 mV at ss_cold, in ``gatil:review:U1``
   * - E4
     - The run times first written in the Makefile, an hour a corner and 30 core-hours, were two to three times the runs with KLU: about 31 minutes a corner and 13 core-hours with the faults.
     - low
     - The Makefile and ``doc/transconductor.rst`` give the measured times.
     - ``make extraction-rc`` at e6a2660, 1,888 s on three cores for three corners.
     - closed
   * - E5
     - Gain at ss_hot_low with wire resistance: 5.95 dB against 6 dB; tail 1's rows reached their trunks through 0.26 um strips.
     - high
     - Metal 3 straps join every tail and vss row.
     - ``make crossings-rc`` at 86b78c2
     - closed: 6.32 dB
   * - E6
     - The documents named no input common mode, input source or reference accuracy, though the rows depend on them, and left gate-drain capacitance out of the output node.
     - medium
     - ``doc/transconductor.rst`` names each condition.
     - runs named there
     - closed
