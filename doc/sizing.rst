Sizing study
============

The transconductor is two nfet_01v8 differential pairs on one pair of res_high_po loads. A1 runs at the higher overdrive, and A2, with its drains crossed onto the loads, cancels A1's third-order product. Each tail is a mirror of N times a reference unit fed from ``ibias1`` or ``ibias2``. The study chooses the sizes of both pairs, the tail currents, the mirror, the load and the input common mode from schematic-level ngspice runs with the kit models, 1.8 V and 100 fF on each output. The worst-case improvement of the chosen design is 11.1 dB, at ff_cold.

This page and ``design/sizing.toml`` are written by ``python -m analysis.sizing`` at commit cf185aa, with ngspice 45 and 7 runs in parallel, one thread each. Every figure on this page comes from that run.

Chosen design
-------------

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W (um)
     - L (um)
     - Fingers
     - Dummies
   * - M1, M2
     - A1 pair
     - 2.00
     - 1.00
     - 24 each
     - 2 on each drain net
   * - M3, M4
     - A2 pair, drains crossed
     - 2.00
     - 1.00
     - 11 each
     - 2 on each drain net
   * - M5, M7
     - A1 tail and reference
     - 4.00
     - 1.00
     - 60 and 15
     - 4 on ``ibias1``
   * - M6, M8
     - A2 tail and reference
     - 4.00
     - 1.00
     - 16 and 4
     - 2 on ``ibias2``
   * - RP, RN
     - loads, res_high_po
     - 1.41
     - 2.65
     - 2 in series each
     - 2 on ``vss``


Every finger is one kit device with the diffusion of an unshared finger, as the kit's symbols give it, and a dummy has its gate and far side on ``vss``. Each load is a series chain of equal segments, since its array is common-centroid, and the load's length in the table is that of one segment.

.. list-table::
   :header-rows: 1

   * - Operating condition
     - Value
   * - Supply
     - 1.8 V
   * - Input common mode
     - 0.97 V
   * - ibias1, ibias2
     - 187.50 and 43.20 uA
   * - Tail currents at N = 4
     - 750.0 and 172.8 uA
   * - Load at tt
     - 1.776 kOhm
   * - Tones
     - 100 and 110 MHz, 50 mV peak each, differential


Search
------

The search runs in three stages, each bounded by a count of candidates. First, DC transfers at tt_cold, tt and tt_hot, with A1 alone and with the composite at 10 A2 currents from 0.1 to 0.8 times the A1 current, give the A2 current of the null at -40, 27 and 125 C. The null is where the composite's third-order product, read from a memoryless two-tone through the transfer, turns from A2's sign to A1's going up in current. A candidate whose A2 still overcancels at the top of the ladder at one of the three is dropped, and one whose A2 undercancels at every current of the ladder at a temperature has no null there and is kept. Second, each candidate runs DC transfers at the corners and crossings that bound the budgets, at 7 A2 currents from 1 to 1.6 times its hottest null, with A2 alone at tt for the prediction. At each current the memoryless two-tone at the slope bench's five steps gives the improvement, the composite IMD3, the sign of the residual and the fixed 3:1 fit error, and the tails' headroom at ss_cold is read from an operating point before each transfer. A candidate that holds every budget ranks by its least margin over the budgets. One that breaks a budget ranks below, by its least margin over the specification's rows in their own units, and one that meets every row ranks above one that misses a row. The current of the highest rank is kept. Third, the best 4 run transient two-tones at every corner and crossing, at the five steps of the slope bench for A1 and the composite and at the top step for A2 alone, and the sign and fit error are read from those runs. The finalists rank as in the second stage, with the bandwidth, the supply current, the A1 margin and the crossings' other rows added, and the highest is chosen. The corner tables below are those runs.

.. list-table::
   :header-rows: 1

   * - Variable
     - Values
   * - A1 channel length
     - 1 um
   * - A2 channel length
     - 1 um
   * - A1 and A2 fingers of 2 um
     - 20 and 9, 22 and 10, 24 and 11
   * - A1 tail current
     - 0.6, 0.65, 0.7, 0.75 mA
   * - Load drop at the expected A2 current
     - 0.9 V, with A2 at 0.35 times the A1 current, res_high_po 1.41 um wide
   * - Input common mode
     - 0.95, 0.97 V
   * - Mirror
     - N = 4, fingers of 4 by 1 um at 12.5 uA each


.. list-table::
   :header-rows: 1

   * - Stage
     - Candidates in
     - Candidates out
     - Runs
   * - Null at tt_cold, tt, tt_hot
     - 24
     - 24
     - 72
   * - DC screen at tt, tt_cold, ff_cold, ss_cold, ss_hot, fs_hot, ff_hot, ff_hot_1v62, ss_hot_low, sf_hot_high
     - 24
     - 24
     - 240
   * - Five steps at every corner and crossing
     - 4
     - 0
     - 136


The A2 current of the null at -40, 27 and 125 C (tt), from the first stage, and the rank of each screened candidate at the A2 current the second stage kept. A candidate with no null at a temperature, where A2 undercancels at every current of the ladder, shows so. The margin is over the budgets for a candidate that holds them all, and over the specification's rows otherwise.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Null -40 C (uA)
     - Null 27 C (uA)
     - Null 125 C (uA)
     - A2 kept (uA)
     - Rank
     - Least margin
     - Set by
   * - l1_m1_a20_b9_i600_r3p61_v0p95_t4
     - undercancels throughout
     - 90.0
     - 107.8
     - 135.9
     - meets every row, a budget broken
     - 0.32
     - gain 6.32 dB at ss_hot_low
   * - l1_m1_a22_b10_i650_r3p24_v0p95_t4
     - undercancels throughout
     - 98.7
     - 118.5
     - 149.3
     - meets every row, a budget broken
     - 0.30
     - fit error 0.70 dB at ff_cold
   * - l1_m1_a24_b11_i700_r2p92_v0p95_t4
     - undercancels throughout
     - 107.2
     - 129.0
     - 162.6
     - meets every row, a budget broken
     - 0.29
     - fit error 0.71 dB at ff_cold
   * - l1_m1_a24_b11_i750_r2p65_v0p97_t4
     - undercancels throughout
     - 126.0
     - 147.7
     - 172.8
     - meets every row, a budget broken
     - 0.18
     - gain 6.18 dB at ss_hot_low
   * - l1_m1_a24_b11_i700_r2p92_v0p97_t4
     - undercancels throughout
     - 100.1
     - 128.7
     - 162.2
     - meets every row, a budget broken
     - 0.18
     - improvement 10.2 dB at ff_cold
   * - l1_m1_a22_b10_i650_r3p24_v0p97_t4
     - undercancels throughout
     - 92.4
     - 118.2
     - 148.9
     - meets every row, a budget broken
     - 0.17
     - improvement 10.2 dB at ff_cold
   * - l1_m1_a20_b9_i600_r3p61_v0p97_t4
     - undercancels throughout
     - 84.7
     - 107.6
     - 135.5
     - meets every row, a budget broken
     - 0.15
     - improvement 10.2 dB at ff_cold
   * - l1_m1_a22_b10_i700_r2p92_v0p97_t4
     - undercancels throughout
     - 117.0
     - 136.2
     - 159.3
     - meets every row, a budget broken
     - 0.12
     - gain 6.12 dB at ss_hot_low
   * - l1_m1_a20_b9_i650_r3p24_v0p97_t4
     - undercancels throughout
     - 108.2
     - 125.0
     - 146.3
     - meets every row, a budget broken
     - 0.03
     - gain 6.03 dB at ss_hot_low
   * - l1_m1_a24_b11_i750_r2p65_v0p95_t4
     - undercancels throughout
     - 130.2
     - 147.3
     - 172.4
     - misses a row
     - −0.03
     - gain 5.97 dB at ss_hot_low
   * - l1_m1_a20_b9_i650_r3p24_v0p95_t4
     - 82.4
     - 111.4
     - 124.3
     - 134.3
     - misses a row
     - −0.09
     - fit error 1.09 dB at tt_cold
   * - l1_m1_a22_b10_i700_r2p92_v0p95_t4
     - undercancels throughout
     - 120.5
     - 135.5
     - 158.5
     - misses a row
     - −0.09
     - gain 5.91 dB at ss_hot_low
   * - l1_m1_a24_b11_i650_r3p24_v0p95_t4
     - undercancels throughout
     - undercancels throughout
     - 109.6
     - 138.1
     - misses a row
     - −0.13
     - fit error 1.13 dB at ss_cold
   * - l1_m1_a22_b10_i600_r3p61_v0p95_t4
     - undercancels throughout
     - undercancels throughout
     - 99.5
     - 125.4
     - misses a row
     - −0.14
     - fit error 1.14 dB at ss_cold
   * - l1_m1_a24_b11_i650_r3p24_v0p97_t4
     - undercancels throughout
     - undercancels throughout
     - 108.4
     - 136.6
     - misses a row
     - −0.16
     - fit error 1.16 dB at ss_cold
   * - l1_m1_a22_b10_i600_r3p61_v0p97_t4
     - undercancels throughout
     - undercancels throughout
     - 98.4
     - 123.9
     - misses a row
     - −0.16
     - fit error 1.16 dB at ss_cold
   * - l1_m1_a22_b10_i750_r2p65_v0p97_t4
     - 110.2
     - 136.5
     - 152.9
     - 165.1
     - misses a row
     - −0.26
     - gain 5.74 dB at ss_hot_low
   * - l1_m1_a20_b9_i700_r2p92_v0p97_t4
     - 104.9
     - 126.5
     - 140.8
     - 152.1
     - misses a row
     - −0.38
     - gain 5.62 dB at ss_hot_low
   * - l1_m1_a24_b11_i600_r3p61_v0p95_t4
     - undercancels throughout
     - undercancels throughout
     - 82.0
     - 120.5
     - misses a row
     - −0.41
     - fit error 1.41 dB at ss_cold
   * - l1_m1_a24_b11_i600_r3p61_v0p97_t4
     - undercancels throughout
     - undercancels throughout
     - 79.0
     - 126.3
     - misses a row
     - −0.43
     - improvement 9.6 dB at ff_cold
   * - l1_m1_a22_b10_i750_r2p65_v0p95_t4
     - 120.5
     - 139.6
     - 151.5
     - 163.7
     - misses a row
     - −0.47
     - gain 5.53 dB at ss_hot_low
   * - l1_m1_a20_b9_i700_r2p92_v0p95_t4
     - 113.0
     - 128.9
     - 139.1
     - 150.3
     - misses a row
     - −0.58
     - gain 5.42 dB at ss_hot_low
   * - l1_m1_a20_b9_i750_r2p65_v0p97_t4
     - 128.2
     - 144.2
     - 155.6
     - 168.1
     - misses a row
     - −0.93
     - gain 5.07 dB at ss_hot_low
   * - l1_m1_a20_b9_i750_r2p65_v0p95_t4
     - 133.3
     - 145.9
     - 153.3
     - 165.5
     - misses a row
     - −1.13
     - gain 4.87 dB at ss_hot_low


The finalists from the transient runs at every corner and crossing:

.. list-table::
   :header-rows: 1

   * - Candidate
     - A2 (uA)
     - Rank
     - Least margin
     - Set by
     - Budgets broken
   * - l1_m1_a20_b9_i600_r3p61_v0p95_t4
     - 135.9
     - misses a row
     - −0.14
     - improvement 9.9 dB at ff_cold_low
     - 9
   * - l1_m1_a22_b10_i650_r3p24_v0p95_t4
     - 149.3
     - misses a row
     - −0.13
     - improvement 9.9 dB at ff_cold_low
     - 9
   * - l1_m1_a24_b11_i700_r2p92_v0p95_t4
     - 162.6
     - misses a row
     - −0.07
     - improvement 9.9 dB at ff_cold_low
     - 8
   * - l1_m1_a24_b11_i750_r2p65_v0p97_t4
     - 172.8
     - meets every row, a budget broken
     - 0.23
     - gain 6.23 dB at ss_hot_low
     - 5


No finalist holds every budget. The chosen design breaks these budgets, each with its figure:

- improvement 11.8 dB at tt_cold
- tail1 headroom -0.014 V at ss_cold
- tail2 headroom 0.035 V at ss_cold
- improvement 11.1 dB at ff_cold
- improvement 11.2 dB at sf_cold


Corners
-------

Tail currents are given against N times their reference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - A1 alone (dB)
     - Bandwidth (MHz)
     - Output (V)
     - Supply (mA)
     - Tail 1
     - Tail 2
     - Load (kOhm)
   * - tt
     - 9.40
     - 13.04
     - 620
     - 1.106
     - 1.012
     - 0.833
     - 0.908
     - 1.776
   * - tt_cold
     - 10.90
     - 14.46
     - 635
     - 1.119
     - 1.014
     - 0.838
     - 0.899
     - 1.738
   * - tt_hot
     - 7.89
     - 11.69
     - 593
     - 1.083
     - 1.002
     - 0.818
     - 0.913
     - 1.858
   * - ss_cold
     - 10.43
     - 14.04
     - 621
     - 1.150
     - 0.984
     - 0.801
     - 0.884
     - 1.725
   * - ss_hot
     - 7.45
     - 11.29
     - 580
     - 1.116
     - 0.972
     - 0.781
     - 0.898
     - 1.844
   * - ff_cold
     - 11.30
     - 14.81
     - 651
     - 1.094
     - 1.037
     - 0.865
     - 0.909
     - 1.752
   * - ff_hot
     - 8.30
     - 12.05
     - 609
     - 1.053
     - 1.028
     - 0.850
     - 0.926
     - 1.873
   * - sf_cold
     - 11.15
     - 14.66
     - 669
     - 1.091
     - 1.046
     - 0.876
     - 0.915
     - 1.738
   * - sf_hot
     - 8.13
     - 11.88
     - 629
     - 1.051
     - 1.037
     - 0.861
     - 0.931
     - 1.858
   * - fs_cold
     - 10.50
     - 14.14
     - 605
     - 1.160
     - 0.967
     - 0.781
     - 0.874
     - 1.738
   * - fs_hot
     - 7.58
     - 11.43
     - 565
     - 1.123
     - 0.959
     - 0.766
     - 0.890
     - 1.858


The headroom of a tail is its Vds less its Vdsat at the operating point. The A1 margin is Vds less Vdsat of an A1 device at the peak of the two-tone swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail 1 (V)
     - Tail 1 Vdsat (V)
     - Tail 1 headroom (mV)
     - Tail 2 (V)
     - Tail 2 headroom (mV)
     - A1 margin (mV)
   * - tt
     - 0.129
     - 0.144
     - −15
     - 0.181
     - 45
     - 577
   * - tt_cold
     - 0.116
     - 0.115
     - 0
     - 0.160
     - 51
     - 615
   * - tt_hot
     - 0.146
     - 0.183
     - −37
     - 0.206
     - 33
     - 508
   * - ss_cold
     - 0.102
     - 0.116
     - −14
     - 0.145
     - 35
     - 670
   * - ss_hot
     - 0.134
     - 0.185
     - −52
     - 0.190
     - 15
     - 562
   * - ff_cold
     - 0.130
     - 0.114
     - 16
     - 0.176
     - 68
     - 568
   * - ff_hot
     - 0.160
     - 0.181
     - −22
     - 0.221
     - 50
     - 459
   * - sf_cold
     - 0.138
     - 0.116
     - 22
     - 0.185
     - 76
     - 557
   * - sf_hot
     - 0.167
     - 0.183
     - −17
     - 0.230
     - 57
     - 447
   * - fs_cold
     - 0.095
     - 0.115
     - −20
     - 0.136
     - 27
     - 689
   * - fs_hot
     - 0.128
     - 0.183
     - −56
     - 0.182
     - 9
     - 578


IMD3 is the worse of the 90 and 120 MHz products against the mean of the two tones. The improvement is A1-only IMD3 less composite IMD3, the smaller over the two products. The residual is A1's third-order level less A2's from the one-pair runs, so a positive residual leaves A2 short of A1.

.. list-table::
   :header-rows: 1

   * - Corner
     - A1 alone (dBc)
     - A2 alone (dBc)
     - Composite (dBc)
     - Improvement (dB)
     - Residual (dB)
     - A1-only output (V)
   * - tt
     - −48.2
     - −40.3
     - −61.9
     - 13.6
     - 1.57
     - 1.244
   * - tt_cold
     - −44.6
     - −36.8
     - −56.5
     - 11.8
     - 1.91
     - 1.253
   * - tt_hot
     - −51.6
     - −43.6
     - −67.2
     - 15.5
     - 1.25
     - 1.228
   * - ss_cold
     - −45.1
     - −37.2
     - −57.7
     - 12.6
     - 1.71
     - 1.281
   * - ss_hot
     - −52.0
     - −44.1
     - −67.4
     - 15.3
     - 1.21
     - 1.258
   * - ff_cold
     - −44.1
     - −36.4
     - −55.2
     - 11.1
     - 2.13
     - 1.231
   * - ff_hot
     - −51.1
     - −43.2
     - −66.1
     - 14.9
     - 1.39
     - 1.202
   * - sf_cold
     - −44.5
     - −36.7
     - −55.7
     - 11.2
     - 2.08
     - 1.228
   * - sf_hot
     - −51.6
     - −43.6
     - −67.1
     - 15.5
     - 1.30
     - 1.199
   * - fs_cold
     - −44.7
     - −36.9
     - −56.9
     - 12.1
     - 1.78
     - 1.290
   * - fs_hot
     - −51.5
     - −43.8
     - −65.7
     - 14.1
     - 1.36
     - 1.265


The fit error is the composite's fixed 3:1 fit at the top step against its reading there, over the slope bench's five steps. The residual keeps A1's sign where A2 undercancels at every step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fit error (dB)
     - A2 undercancels
   * - tt
     - 0.39
     - yes
   * - tt_cold
     - 0.64
     - yes
   * - tt_hot
     - 0.30
     - yes
   * - ss_cold
     - 0.59
     - yes
   * - ss_hot
     - 0.22
     - yes
   * - ff_cold
     - 0.65
     - yes
   * - ff_hot
     - 0.35
     - yes
   * - sf_cold
     - 0.60
     - yes
   * - sf_hot
     - 0.36
     - yes
   * - fs_cold
     - 0.59
     - yes
   * - fs_hot
     - 0.21
     - yes


Crossings
---------

At the crossings the chosen design is held to the specification's rows and to the budgets of the cancellation.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Bandwidth (MHz)
     - Output (V)
     - Supply (mA)
     - Composite (dBc)
     - Improvement (dB)
     - Fit error (dB)
     - A2 undercancels
   * - tt_high
     - 10.37
     - 546
     - 1.013
     - 1.011
     - −61.0
     - 13.0
     - 0.39
     - yes
   * - tt_cold_high
     - 11.89
     - 560
     - 1.028
     - 1.013
     - −56.4
     - 11.9
     - 0.62
     - yes
   * - tt_hot_high
     - 8.84
     - 523
     - 0.987
     - 1.001
     - −64.3
     - 13.1
     - 0.32
     - yes
   * - ss_cold_high
     - 11.43
     - 547
     - 1.063
     - 0.983
     - −57.7
     - 12.6
     - 0.58
     - yes
   * - ss_hot_high
     - 8.42
     - 510
     - 1.025
     - 0.971
     - −65.3
     - 13.5
     - 0.24
     - yes
   * - ff_cold_high
     - 12.28
     - 576
     - 0.999
     - 1.036
     - −55.1
     - 11.1
     - 0.64
     - yes
   * - ff_hot_high
     - 9.22
     - 539
     - 0.953
     - 1.027
     - −62.6
     - 11.9
     - 0.39
     - yes
   * - sf_cold_high
     - 12.13
     - 592
     - 0.996
     - 1.045
     - −55.6
     - 11.2
     - 0.59
     - yes
   * - sf_hot_high
     - 9.05
     - 556
     - 0.950
     - 1.036
     - −63.1
     - 12.0
     - 0.40
     - yes
   * - fs_cold_high
     - 11.50
     - 533
     - 1.074
     - 0.966
     - −56.9
     - 12.2
     - 0.58
     - yes
   * - fs_hot_high
     - 8.55
     - 497
     - 1.033
     - 0.958
     - −64.0
     - 12.8
     - 0.23
     - yes
   * - tt_low
     - 8.18
     - 724
     - 1.204
     - 1.013
     - −61.9
     - 13.5
     - 0.41
     - yes
   * - tt_cold_low
     - 9.68
     - 739
     - 1.215
     - 1.015
     - −56.1
     - 11.5
     - 0.64
     - yes
   * - tt_hot_low
     - 6.69
     - 694
     - 1.184
     - 1.003
     - −68.6
     - 16.7
     - 0.32
     - yes
   * - ss_cold_low
     - 9.20
     - 725
     - 1.242
     - 0.985
     - −57.4
     - 12.2
     - 0.60
     - yes
   * - ss_hot_low
     - 6.23
     - 679
     - 1.213
     - 0.973
     - −68.5
     - 16.2
     - 0.24
     - yes
   * - ff_cold_low
     - 10.09
     - 758
     - 1.194
     - 1.037
     - −54.8
     - 10.7
     - 0.65
     - yes
   * - ff_hot_low
     - 7.11
     - 712
     - 1.159
     - 1.029
     - −67.9
     - 16.3
     - 0.38
     - yes
   * - sf_cold_low
     - 9.94
     - 780
     - 1.192
     - 1.046
     - −55.3
     - 10.8
     - 0.61
     - yes
   * - sf_hot_low
     - 6.95
     - 733
     - 1.157
     - 1.038
     - −69.3
     - 17.3
     - 0.39
     - yes
   * - fs_cold_low
     - 9.27
     - 707
     - 1.250
     - 0.968
     - −56.6
     - 11.8
     - 0.60
     - yes
   * - fs_hot_low
     - 6.36
     - 661
     - 1.219
     - 0.960
     - −66.6
     - 14.8
     - 0.22
     - yes
   * - ff_hot_1v62
     - 8.08
     - 611
     - 0.875
     - 1.026
     - −61.2
     - 10.8
     - 0.39
     - yes


Budgets
-------

.. list-table::
   :header-rows: 1

   * - Budget
     - Value
     - Worst figure
     - Corner
     - Status
   * - Differential gain
     - 6.5 dB at least
     - 7.45 dB
     - ss_hot
     - met
   * - Supply current
     - 1.2 mA planned, 2.2 mA allowed
     - 1.046 mA
     - sf_cold
     - met
   * - Tail 1 headroom, Vds less Vdsat
     - 50 mV at ss_cold
     - -14 mV
     - ss_cold
     - not met
   * - Tail 2 headroom, Vds less Vdsat
     - 50 mV at ss_cold
     - 35 mV
     - ss_cold
     - not met
   * - A1 Vds less Vdsat at peak swing
     - 100 mV
     - 447 mV
     - sf_hot
     - met
   * - R at 125 C with 160 fF
     - 300 MHz at least
     - 531 MHz (1.873 kOhm)
     - ff_hot
     - met
   * - Bandwidth with 100 fF, schematic
     - 300 MHz at least
     - 565 MHz
     - fs_hot
     - met
   * - Improvement
     - 12 dB at least
     - 11.1 dB
     - ff_cold
     - not met
   * - Composite IMD3
     - -52 dBc at most
     - -55.2 dBc
     - ff_cold
     - met
   * - Composite 3:1 fit error
     - 0.7 dB at most
     - 0.65 dB
     - ff_cold
     - met
   * - A2 undercancels
     - at every corner
     - at every corner
     - 
     - met
   * - Prediction error
     - 2.5 dB at most at tt
     - 1.53 dB
     - tt
     - met
   * - Improvement at tt, stretch
     - 20 dB at least
     - 13.6 dB
     - tt
     - not met
   * - Offset, mean and three sigma, stretch
     - within 5 mV
     - 10.6 mV
     - tt
     - not met


Prediction against depth
------------------------

At tt the A2 current is stepped across the null with the rest of the design fixed. The prediction applies the two-tone relation and the cancellation condition to the A1-only and A2-only runs at each current, subtracts the two products as amplitudes, and is compared with the composite. The composite is deepest at 0.80 times the chosen current, with 23.6 dB of improvement. The prediction error is 1.53 dB at the chosen current and from 0.80 to 3.52 dB at the other currents of the ladder. 

.. list-table::
   :header-rows: 1

   * - A2 current (uA)
     - Share of chosen
     - Residual (dB)
     - Improvement (dB)
     - Composite (dBc)
     - Predicted (dBc)
     - Error (dB)
   * - 138.2
     - 0.80
     - 0.58
     - 23.6
     - −71.9
     - −69.1
     - 3.52
   * - 146.9
     - 0.85
     - 0.81
     - 20.3
     - −68.6
     - −66.0
     - 2.76
   * - 155.5
     - 0.90
     - 1.06
     - 17.6
     - −65.9
     - −63.7
     - 2.20
   * - 164.2
     - 0.95
     - 1.31
     - 15.4
     - −63.7
     - −61.9
     - 1.81
   * - 172.8
     - 1.00
     - 1.57
     - 13.6
     - −61.9
     - −60.3
     - 1.53
   * - 181.4
     - 1.05
     - 1.83
     - 12.1
     - −60.3
     - −59.0
     - 1.33
   * - 190.1
     - 1.10
     - 2.09
     - 10.7
     - −59.0
     - −57.8
     - 1.17
   * - 198.7
     - 1.15
     - 2.36
     - 9.6
     - −57.8
     - −56.8
     - 1.05
   * - 207.4
     - 1.20
     - 2.63
     - 8.6
     - −56.8
     - −55.9
     - 0.95
   * - 216.0
     - 1.25
     - 2.90
     - 7.7
     - −55.9
     - −55.1
     - 0.87
   * - 224.6
     - 1.30
     - 3.16
     - 6.9
     - −55.1
     - −54.3
     - 0.80


Output common mode at the hot corners
-------------------------------------

The loads are returned to a source of their own, moved from 1.8 V, so that the output common mode changes with the currents and the load value fixed. A1 alone is run at the same load voltage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load voltage (V)
     - Output (V)
     - A1 margin (mV)
     - Gain (dB)
     - Composite (dBc)
     - Improvement (dB)
   * - ff_hot
     - 1.65
     - 0.905
     - 313
     - 8.12
     - −62.3
     - 11.7
   * - ff_hot
     - 1.70
     - 0.954
     - 361
     - 8.19
     - −63.8
     - 13.0
   * - ff_hot
     - 1.75
     - 1.004
     - 410
     - 8.25
     - −65.1
     - 14.0
   * - ff_hot
     - 1.80
     - 1.053
     - 459
     - 8.30
     - −66.1
     - 14.9
   * - ff_hot
     - 1.85
     - 1.103
     - 507
     - 8.34
     - −66.9
     - 15.5
   * - ff_hot
     - 1.90
     - 1.152
     - 556
     - 8.38
     - −67.5
     - 16.1
   * - sf_hot
     - 1.65
     - 0.902
     - 301
     - 7.95
     - −62.7
     - 11.8
   * - sf_hot
     - 1.70
     - 0.952
     - 349
     - 8.02
     - −64.5
     - 13.2
   * - sf_hot
     - 1.75
     - 1.001
     - 398
     - 8.08
     - −66.0
     - 14.5
   * - sf_hot
     - 1.80
     - 1.051
     - 447
     - 8.13
     - −67.1
     - 15.5
   * - sf_hot
     - 1.85
     - 1.100
     - 496
     - 8.17
     - −68.1
     - 16.3
   * - sf_hot
     - 1.90
     - 1.150
     - 544
     - 8.21
     - −68.8
     - 17.0


Load at the hot corners
-----------------------

.. list-table::
   :header-rows: 1

   * - Load share
     - Corner
     - Load (kOhm)
     - Gain (dB)
     - Bandwidth (MHz)
     - Output (V)
     - Improvement (dB)
   * - 0.850
     - tt_hot
     - 1.663
     - 7.03
     - 664
     - 1.158
     - 16.5
   * - 0.850
     - ss_hot
     - 1.650
     - 6.57
     - 650
     - 1.188
     - 16.1
   * - 0.850
     - ff_hot
     - 1.676
     - 7.45
     - 681
     - 1.131
     - 16.1
   * - 0.850
     - sf_hot
     - 1.663
     - 7.28
     - 703
     - 1.129
     - 17.0
   * - 0.850
     - fs_hot
     - 1.663
     - 6.70
     - 633
     - 1.194
     - 14.7
   * - 0.925
     - tt_hot
     - 1.761
     - 7.48
     - 627
     - 1.120
     - 16.1
   * - 0.925
     - ss_hot
     - 1.747
     - 7.02
     - 613
     - 1.152
     - 15.8
   * - 0.925
     - ff_hot
     - 1.774
     - 7.89
     - 643
     - 1.092
     - 15.6
   * - 0.925
     - sf_hot
     - 1.761
     - 7.72
     - 662
     - 1.090
     - 16.4
   * - 0.925
     - fs_hot
     - 1.761
     - 7.15
     - 596
     - 1.158
     - 14.5
   * - 1.000
     - tt_hot
     - 1.858
     - 7.89
     - 593
     - 1.083
     - 15.5
   * - 1.000
     - ss_hot
     - 1.844
     - 7.45
     - 580
     - 1.116
     - 15.3
   * - 1.000
     - ff_hot
     - 1.873
     - 8.30
     - 609
     - 1.053
     - 14.9
   * - 1.000
     - sf_hot
     - 1.858
     - 8.13
     - 629
     - 1.051
     - 15.5
   * - 1.000
     - fs_hot
     - 1.858
     - 7.58
     - 565
     - 1.123
     - 14.1
   * - 1.075
     - tt_hot
     - 1.956
     - 8.28
     - 564
     - 1.046
     - 14.7
   * - 1.075
     - ss_hot
     - 1.941
     - 7.84
     - 550
     - 1.081
     - 14.7
   * - 1.075
     - ff_hot
     - 1.971
     - 8.68
     - 580
     - 1.014
     - 13.9
   * - 1.075
     - sf_hot
     - 1.956
     - 8.51
     - 597
     - 1.012
     - 14.4
   * - 1.075
     - fs_hot
     - 1.956
     - 7.98
     - 535
     - 1.088
     - 13.7
   * - 1.150
     - tt_hot
     - 2.054
     - 8.65
     - 537
     - 1.009
     - 13.7
   * - 1.150
     - ss_hot
     - 2.038
     - 8.21
     - 524
     - 1.045
     - 14.0
   * - 1.150
     - ff_hot
     - 2.070
     - 9.03
     - 553
     - 0.976
     - 12.7
   * - 1.150
     - sf_hot
     - 2.054
     - 8.86
     - 570
     - 0.973
     - 13.0
   * - 1.150
     - fs_hot
     - 2.054
     - 8.35
     - 510
     - 1.053
     - 13.1


Input common-mode window
------------------------

Every corner meets the gain, bandwidth, IMD3 and improvement rows of the specification from 1.00 V, the lowest value swept, to 1.10 V of input common mode. The table gives the worst corner's figure at each value, and the tail 1 headroom at ss_cold.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - Gain (dB)
     - Bandwidth (MHz)
     - Composite (dBc)
     - Improvement (dB)
     - Tail 1 headroom (mV)
     - A1 margin (mV)
   * - 1.00
     - 7.68
     - 565
     - -54.7
     - 10.7
     - 5
     - 399
   * - 1.05
     - 7.92
     - 567
     - -54.4
     - 10.5
     - 42
     - 332
   * - 1.10
     - 8.01
     - 569
     - -54.4
     - 10.4
     - 81
     - 276
   * - 1.15
     - 8.02
     - 571
     - -54.3
     - 9.3
     - 121
     - 225
   * - 1.20
     - 7.97
     - 574
     - -54.0
     - 7.1
     - 162
     - 178
   * - 1.25
     - 7.90
     - 578
     - -53.5
     - 4.6
     - 203
     - 132
   * - 1.30
     - 7.79
     - 583
     - -50.0
     - 1.8
     - 244
     - 87
   * - 1.35
     - 7.63
     - 588
     - -45.7
     - -1.0
     - 285
     - 44
   * - 1.40
     - not read
     - not read
     - not read
     - not read
     - 326
     - not read


Offset
------

The mismatch samples at tt with seeds 1 to 40 give an input-referred offset of 0.32 mV mean and 3.42 mV sigma, so mean less and plus three sigma is -9.9 to 10.6 mV against the stretch row's 5 mV. The kit's threshold and sheet-resistance mismatch, referred through gm1 - gm2, give 2.73 mV sigma by hand. Since sigma falls as the square root of the area, the pairs and loads would need 4.5 times their area to meet it, and the stretch row stays unmet.


Hand calculations
-----------------

Each kind of figure above is compared once, at tt, with a hand calculation from the operating point or with a second simulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Simulated
     - Difference
     - Method
   * - gain
     - 9.442 dB
     - 9.399 dB
     - +0.04 dB
     - (gm1 - gm2) over 1/R plus the drain conductances
   * - bandwidth
     - 699.3 MHz
     - 619.9 MHz
     - +12.8%
     - 1/(2 pi R C) with the drain capacitances and 100 fF
   * - output common mode
     - 1.106 V
     - 1.106 V
     - +0.0%
     - vdd less R times the drain currents of one side
   * - A1-only OIP3
     - 11.13 dBV
     - 10.93 dBV
     - +0.20 dB
     - DC transfer fit, thesis equation 3.25, against the two-tone relation on the tones
   * - A1-only IMD3
     - -48.2 dBc
     - -48.22 dBc
     - +0.02 dB
     - 3/4 c3/c1 A^2 from the DC transfer fit
   * - tail1 against N times its reference
     - -0.6402 
     - 0.8327 
     - -176.9%
     - 1 + (Vds5 - Vds7) gds/Id of the output device
   * - supply current
     - 1.153 mA
     - 1.012 mA
     - +14.0%
     - tails at N times the references, plus the references
