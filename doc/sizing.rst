Sizing study
============

The transconductor is two nfet_01v8 differential pairs on one pair of res_high_po loads. A1 runs at the higher overdrive, and A2, with its drains crossed onto the loads, cancels A1's third-order product. Each tail is a mirror of N times a reference unit fed from ``ibias1`` or ``ibias2``. The study chooses the sizes of both pairs, the tail currents, the mirror, the load and the input common mode from schematic-level ngspice runs with the kit models, 1.8 V and 100 fF on each output. The worst-case improvement of the chosen design is 19.8 dB, at ff_hot.

This page and ``design/sizing.toml`` are written by ``python -m analysis.sizing`` at commit 1e5eaba, with ngspice 45 and 6 runs in parallel, one thread each. Every figure on this page comes from that run.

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
     - 20 each
     - 2 on each drain net
   * - M3, M4
     - A2 pair, drains crossed
     - 2.00
     - 1.00
     - 12 each
     - 2 on each drain net
   * - M5, M7
     - A1 tail and reference
     - 4.00
     - 1.00
     - 40 and 10
     - 4 on ``ibias1``
   * - M6, M8
     - A2 tail and reference
     - 4.00
     - 1.00
     - 12 and 3
     - 2 on ``ibias2``
   * - RP, RN
     - loads, res_high_po
     - 1.41
     - 4.86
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
     - 1.10 V
   * - ibias1, ibias2
     - 125.00 and 35.80 uA
   * - Tail currents at N = 4
     - 500.0 and 143.2 uA
   * - Load at tt
     - 2.794 kOhm
   * - Tones
     - 100 and 110 MHz, 50 mV peak each, differential


Search
------

The search runs in four steps, each bounded by a count of candidates. First, every candidate of the grid below runs at tt with A1 alone and with A2 alone, the latter at 4 A2 currents from 0.12 to 0.4 times the A1 current. Gain and OIP3 of each run give the residual of the cancellation condition 3(G1 - G2) = 2(OIP3_1 - OIP3_2), and the A2 current where it crosses zero is interpolated. A candidate whose residual does not cross zero on the ladder is dropped. The operating point and gain of each composite are then screened at ss_cold, ss_hot and fs_hot for gain, tail headroom and A1 margin. Up to 32 survivors, those of greatest screened gain first, run the composite at every corner at 5 A2 currents from 0.8 to 1.2 times the cancelling one, with A1 alone at each corner. Tone and product phasors are fitted as quadratics in the A2 current, and the current with the greatest worst-case improvement that meets every budget is taken. The best 3 are run again at that current, and the corner tables below are those runs.

.. list-table::
   :header-rows: 1

   * - Variable
     - Values
   * - Channel length of both pairs
     - 1, 1.5 um
   * - A1 fingers of 2 um
     - 13, 16, 20
   * - A2 fingers against A1
     - 0.5, 0.6, 0.7
   * - A1 tail current
     - 0.4, 0.5 mA
   * - Load at 27 C
     - 2.8, 3.1 kOhm, res_high_po 1.41 um wide
   * - Input common mode
     - 1.1, 1.2 V
   * - Mirror
     - N = 4, fingers of 4 by 1 um at 12.5 uA each


.. list-table::
   :header-rows: 1

   * - Stage
     - Candidates in
     - Candidates out
     - Runs
   * - Cancellation at tt
     - 144
     - 88
     - 144
   * - Screen at ss_cold, ss_hot, fs_hot
     - 88
     - 29
     - 264
   * - Composite at every corner
     - 29
     - 16
     - 319
   * - Verification at every corner
     - 3
     - 3
     - 33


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
     - 10.02
     - 14.77
     - 408
     - 0.957
     - 0.764
     - 0.935
     - 0.950
     - 2.794
   * - tt_cold
     - 11.51
     - 16.13
     - 418
     - 0.983
     - 0.760
     - 0.929
     - 0.941
     - 2.727
   * - tt_hot
     - 8.49
     - 13.50
     - 390
     - 0.909
     - 0.767
     - 0.938
     - 0.958
     - 2.939
   * - ss_cold
     - 11.25
     - 15.88
     - 409
     - 0.994
     - 0.756
     - 0.922
     - 0.937
     - 2.707
   * - ss_hot
     - 8.25
     - 13.25
     - 380
     - 0.924
     - 0.762
     - 0.929
     - 0.953
     - 2.917
   * - ff_cold
     - 11.75
     - 16.37
     - 430
     - 0.972
     - 0.764
     - 0.935
     - 0.946
     - 2.748
   * - ff_hot
     - 8.71
     - 13.73
     - 403
     - 0.896
     - 0.771
     - 0.945
     - 0.962
     - 2.962
   * - sf_cold
     - 11.56
     - 16.19
     - 442
     - 0.975
     - 0.766
     - 0.938
     - 0.949
     - 2.727
   * - sf_hot
     - 8.49
     - 13.54
     - 414
     - 0.900
     - 0.773
     - 0.948
     - 0.965
     - 2.939
   * - fs_cold
     - 11.45
     - 16.06
     - 400
     - 0.992
     - 0.753
     - 0.918
     - 0.933
     - 2.727
   * - fs_hot
     - 8.47
     - 13.44
     - 370
     - 0.921
     - 0.759
     - 0.925
     - 0.950
     - 2.939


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
     - 0.246
     - 0.144
     - 101
     - 0.304
     - 162
     - 307
   * - tt_cold
     - 0.232
     - 0.115
     - 116
     - 0.281
     - 168
     - 356
   * - tt_hot
     - 0.261
     - 0.183
     - 78
     - 0.331
     - 151
     - 216
   * - ss_cold
     - 0.215
     - 0.116
     - 99
     - 0.265
     - 150
     - 388
   * - ss_hot
     - 0.244
     - 0.185
     - 59
     - 0.315
     - 132
     - 248
   * - ff_cold
     - 0.249
     - 0.114
     - 134
     - 0.297
     - 185
     - 325
   * - ff_hot
     - 0.278
     - 0.181
     - 97
     - 0.347
     - 169
     - 185
   * - sf_cold
     - 0.258
     - 0.116
     - 142
     - 0.307
     - 193
     - 320
   * - sf_hot
     - 0.286
     - 0.183
     - 103
     - 0.357
     - 177
     - 180
   * - fs_cold
     - 0.206
     - 0.115
     - 91
     - 0.255
     - 142
     - 393
   * - fs_hot
     - 0.236
     - 0.183
     - 53
     - 0.305
     - 125
     - 254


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
     - −45.2
     - −37.7
     - −69.4
     - 23.9
     - 0.32
     - 1.146
   * - tt_cold
     - −41.9
     - −34.3
     - −65.9
     - 23.9
     - 0.54
     - 1.166
   * - tt_hot
     - −48.2
     - −41.0
     - −71.8
     - 23.4
     - 0.28
     - 1.110
   * - ss_cold
     - −42.3
     - −34.7
     - −67.4
     - 24.9
     - 0.39
     - 1.176
   * - ss_hot
     - −48.8
     - −41.3
     - −69.1
     - 20.1
     - −0.06
     - 1.122
   * - ff_cold
     - −41.4
     - −34.0
     - −63.9
     - 22.3
     - 0.70
     - 1.157
   * - ff_hot
     - −47.5
     - −40.6
     - −67.5
     - 19.8
     - 0.66
     - 1.100
   * - sf_cold
     - −41.8
     - −34.3
     - −65.5
     - 23.5
     - 0.60
     - 1.160
   * - sf_hot
     - −47.9
     - −41.0
     - −67.9
     - 19.9
     - 0.62
     - 1.103
   * - fs_cold
     - −41.9
     - −34.4
     - −66.4
     - 24.3
     - 0.48
     - 1.174
   * - fs_hot
     - −48.5
     - −41.0
     - −69.4
     - 20.7
     - 0.01
     - 1.120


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
     - 8.25 dB
     - ss_hot
     - met
   * - Supply current
     - 1.2 mA planned, 2.2 mA allowed
     - 0.773 mA
     - sf_hot
     - met
   * - Tail 1 headroom, Vds less Vdsat
     - 50 mV at ss_cold
     - 99 mV
     - ss_cold
     - met
   * - Tail 2 headroom, Vds less Vdsat
     - 50 mV at ss_cold
     - 150 mV
     - ss_cold
     - met
   * - A1 Vds less Vdsat at peak swing
     - 100 mV
     - 180 mV
     - sf_hot
     - met
   * - R at 125 C with 160 fF
     - 300 MHz at least
     - 336 MHz (2.962 kOhm)
     - ff_hot
     - met
   * - Bandwidth with 100 fF, schematic
     - 300 MHz at least
     - 370 MHz
     - fs_hot
     - met
   * - Improvement
     - 10 dB at least
     - 19.8 dB
     - ff_hot
     - met
   * - Composite IMD3
     - -50 dBc at most
     - -63.9 dBc
     - ff_cold
     - met
   * - Prediction error
     - 2 dB at most at tt
     - 1.78 dB
     - tt
     - met
   * - Improvement at tt, stretch
     - 20 dB at least
     - 23.9 dB
     - tt
     - met
   * - Offset, mean and three sigma, stretch
     - within 5 mV
     - 9.8 mV
     - tt
     - not met


Prediction against depth
------------------------

At tt the A2 current is stepped across the null with the rest of the design fixed. The prediction applies the two-tone relation and the cancellation condition to the A1-only and A2-only runs at each current, subtracts the two products as amplitudes, and is compared with the composite. The composite is deepest at 1.05 times the chosen current, with 24.1 dB of improvement, while the one-pair runs put the null at 0.90 times it. The prediction error is 1.78 dB at the chosen current and from 3.11 to 37.41 dB at the other currents of the ladder. The 2 dB budget therefore holds only where the predicted and simulated curves cross, and a shift of the composite by a few percent of A2 current, from extraction for example, takes the error past it.

.. list-table::
   :header-rows: 1

   * - A2 current (uA)
     - Share of chosen
     - Residual (dB)
     - Improvement (dB)
     - Composite (dBc)
     - Predicted (dBc)
     - Error (dB)
   * - 114.6
     - 0.80
     - −0.30
     - 16.9
     - −62.3
     - −70.4
     - 8.43
   * - 121.7
     - 0.85
     - −0.16
     - 18.3
     - −63.7
     - −75.6
     - 12.40
   * - 128.9
     - 0.90
     - −0.01
     - 20.0
     - −65.5
     - −96.9
     - 37.41
   * - 136.0
     - 0.95
     - 0.15
     - 22.1
     - −67.5
     - −76.2
     - 8.66
   * - 143.2
     - 1.00
     - 0.32
     - 23.9
     - −69.4
     - −69.6
     - 1.78
   * - 150.4
     - 1.05
     - 0.50
     - 24.1
     - −69.6
     - −65.7
     - 6.03
   * - 157.5
     - 1.10
     - 0.67
     - 22.3
     - −67.7
     - −62.9
     - 5.99
   * - 164.7
     - 1.15
     - 0.86
     - 19.7
     - −65.2
     - −60.7
     - 5.02
   * - 171.8
     - 1.20
     - 1.05
     - 17.4
     - −62.8
     - −58.9
     - 4.20
   * - 179.0
     - 1.25
     - 1.23
     - 15.4
     - −60.8
     - −57.4
     - 3.58
   * - 186.2
     - 1.30
     - 1.42
     - 13.7
     - −59.1
     - −56.0
     - 3.11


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
     - 0.747
     - 45
     - 8.11
     - −47.4
     - 2.4
   * - ff_hot
     - 1.70
     - 0.796
     - 90
     - 8.38
     - −53.5
     - 7.4
   * - ff_hot
     - 1.75
     - 0.846
     - 137
     - 8.57
     - −60.1
     - 13.1
   * - ff_hot
     - 1.80
     - 0.896
     - 185
     - 8.71
     - −67.5
     - 19.8
   * - ff_hot
     - 1.85
     - 0.946
     - 233
     - 8.82
     - −71.7
     - 23.6
   * - ff_hot
     - 1.90
     - 0.996
     - 281
     - 8.92
     - −69.0
     - 20.6
   * - sf_hot
     - 1.65
     - 0.751
     - 40
     - 7.87
     - −46.9
     - 1.8
   * - sf_hot
     - 1.70
     - 0.800
     - 86
     - 8.14
     - −53.1
     - 6.8
   * - sf_hot
     - 1.75
     - 0.850
     - 133
     - 8.34
     - −60.0
     - 12.7
   * - sf_hot
     - 1.80
     - 0.900
     - 180
     - 8.49
     - −67.9
     - 19.9
   * - sf_hot
     - 1.85
     - 0.950
     - 228
     - 8.61
     - −71.8
     - 23.3
   * - sf_hot
     - 1.90
     - 1.000
     - 276
     - 8.70
     - −68.4
     - 19.6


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
     - 2.582
     - 7.64
     - 439
     - 1.017
     - 16.2
   * - 0.850
     - ss_hot
     - 2.562
     - 7.37
     - 429
     - 1.030
     - 14.3
   * - 0.850
     - ff_hot
     - 2.602
     - 7.89
     - 451
     - 1.006
     - 18.6
   * - 0.850
     - sf_hot
     - 2.582
     - 7.68
     - 463
     - 1.009
     - 17.5
   * - 0.850
     - fs_hot
     - 2.582
     - 7.58
     - 418
     - 1.027
     - 15.2
   * - 0.925
     - tt_hot
     - 2.763
     - 8.10
     - 412
     - 0.963
     - 19.0
   * - 0.925
     - ss_hot
     - 2.742
     - 7.85
     - 402
     - 0.976
     - 16.1
   * - 0.925
     - ff_hot
     - 2.784
     - 8.34
     - 424
     - 0.950
     - 22.4
   * - 0.925
     - sf_hot
     - 2.763
     - 8.12
     - 436
     - 0.954
     - 21.7
   * - 0.925
     - fs_hot
     - 2.763
     - 8.06
     - 392
     - 0.973
     - 17.0
   * - 1.000
     - tt_hot
     - 2.939
     - 8.49
     - 390
     - 0.909
     - 23.4
   * - 1.000
     - ss_hot
     - 2.917
     - 8.25
     - 380
     - 0.924
     - 20.1
   * - 1.000
     - ff_hot
     - 2.962
     - 8.71
     - 403
     - 0.896
     - 19.8
   * - 1.000
     - sf_hot
     - 2.939
     - 8.49
     - 414
     - 0.900
     - 19.9
   * - 1.000
     - fs_hot
     - 2.939
     - 8.47
     - 370
     - 0.921
     - 20.7
   * - 1.075
     - tt_hot
     - 3.115
     - 8.82
     - 371
     - 0.856
     - 15.7
   * - 1.075
     - ss_hot
     - 3.091
     - 8.60
     - 361
     - 0.871
     - 21.9
   * - 1.075
     - ff_hot
     - 3.139
     - 9.00
     - 384
     - 0.842
     - 11.1
   * - 1.075
     - sf_hot
     - 3.115
     - 8.78
     - 395
     - 0.846
     - 10.7
   * - 1.075
     - fs_hot
     - 3.115
     - 8.82
     - 352
     - 0.868
     - 21.8
   * - 1.150
     - tt_hot
     - 3.296
     - 9.06
     - 356
     - 0.802
     - 7.5
   * - 1.150
     - ss_hot
     - 3.271
     - 8.89
     - 345
     - 0.818
     - 11.9
   * - 1.150
     - ff_hot
     - 3.321
     - 9.20
     - 369
     - 0.787
     - 4.0
   * - 1.150
     - sf_hot
     - 3.296
     - 8.97
     - 380
     - 0.791
     - 3.5
   * - 1.150
     - fs_hot
     - 3.296
     - 9.11
     - 336
     - 0.814
     - 12.4


Input common-mode window
------------------------

Every corner meets the gain, bandwidth, IMD3 and improvement rows of the specification from 1.00 V, the lowest value swept, to 1.15 V of input common mode. The table gives the worst corner's figure at each value, and the tail 1 headroom at ss_cold.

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
     - 8.08
     - 366
     - -63.7
     - 14.3
     - 21
     - 294
   * - 1.05
     - 8.23
     - 368
     - -64.3
     - 16.4
     - 59
     - 233
   * - 1.10
     - 8.25
     - 370
     - -63.9
     - 19.8
     - 99
     - 180
   * - 1.15
     - 8.20
     - 373
     - -60.0
     - 12.7
     - 139
     - 131
   * - 1.20
     - 8.10
     - 376
     - -53.2
     - 6.8
     - 180
     - 85
   * - 1.25
     - 7.94
     - 381
     - -47.1
     - 1.8
     - 221
     - 41
   * - 1.30
     - 7.58
     - 386
     - -41.7
     - -2.3
     - 262
     - -1
   * - 1.35
     - not read
     - not read
     - not read
     - not read
     - 303
     - not read
   * - 1.40
     - not read
     - not read
     - not read
     - not read
     - 345
     - not read


Offset
------

The mismatch samples at tt with seeds 1 to 40 give an input-referred offset of -0.82 mV mean and 3.00 mV sigma, so mean less and plus three sigma is -9.8 to 8.2 mV against the stretch row's 5 mV. The kit's threshold and sheet-resistance mismatch, referred through gm1 - gm2, give 2.54 mV sigma by hand. Since sigma falls as the square root of the area, the pairs and loads would need 3.9 times their area to meet it, and the stretch row stays unmet.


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
     - 10.07 dB
     - 10.02 dB
     - +0.04 dB
     - (gm1 - gm2) over 1/R plus the drain conductances
   * - bandwidth
     - 461 MHz
     - 407.9 MHz
     - +13.0%
     - 1/(2 pi R C) with the drain capacitances and 100 fF
   * - output common mode
     - 0.9566 V
     - 0.9566 V
     - -0.0%
     - vdd less R times the drain currents of one side
   * - A1-only OIP3
     - 11.48 dBV
     - 10.99 dBV
     - +0.50 dB
     - DC transfer fit, thesis equation 3.25, against the two-tone relation on the tones
   * - A1-only IMD3
     - -45.47 dBc
     - -45.25 dBc
     - -0.22 dB
     - 3/4 c3/c1 A^2 from the DC transfer fit
   * - tail1 against N times its reference
     - 0.8328 
     - 0.9352 
     - -10.9%
     - 1 + (Vds5 - Vds7) gds/Id of the output device
   * - supply current
     - 0.804 mA
     - 0.7645 mA
     - +5.2%
     - tails at N times the references, plus the references
