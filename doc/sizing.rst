Sizing study
============

The transconductor is two nfet_01v8 differential pairs on one pair of res_high_po loads. A1 runs at the higher overdrive, and A2, with its drains crossed onto the loads, cancels A1's third-order product. Each tail is a mirror of N times a reference unit fed from ``ibias1`` or ``ibias2``. The study chooses the sizes of both pairs, the tail currents, the mirror, the load and the input common mode from schematic-level ngspice runs with the kit models, 1.8 V and 100 fF on each output. The worst-case improvement of the chosen design is 16.1 dB, at ss_hot.

This page and ``design/sizing.toml`` are written by ``python -m analysis.sizing`` at commit 1d01f41, with ngspice 45 and 7 runs in parallel, one thread each. Every figure on this page comes from that run.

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
     - 4.15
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
     - 125.00 and 37.27 uA
   * - Tail currents at N = 4
     - 500.0 and 149.1 uA
   * - Load at tt
     - 2.467 kOhm
   * - Tones
     - 100 and 110 MHz, 50 mV peak each, differential


Search
------

The pairs, the mirror and the load width are those of the recorded design l1_a20_b12_i500_r4p86_v1p1, which the grid search chose over the 11 corners. This bounded re-sizing chooses the A1 tail current, the load and the input common mode again, so that the output common mode and the load are chosen together, over the 11 corners and over the 22 crossings where the resistors and capacitors sit at the kit's high or low set. Each candidate first runs at tt with A1 alone and with A2 alone, and the A2 current where the cancellation condition 3(G1 - G2) = 2(OIP3_1 - OIP3_2) holds is interpolated, as in the grid search. The composite's operating point and gain are then screened at ss_cold, ss_hot, fs_hot, ss_hot_low, fs_hot_low, ff_hot_high, sf_hot_high, for the gain budget at the corners and the specification's gain row at the crossings, the tail headroom at ss_cold and the A1 margin at the corners. Up to 8 survivors, those with the greatest A1 margin at ff_hot_high and sf_hot_high first, run the composite at every corner and crossing at 5 A2 currents from 0.8 to 1.2 times the cancelling one. The A2 current with the greatest worst-case improvement over corners and crossings that meets every budget at the corners and every binding row of the specification at the crossings is taken, and the best 3 are run again at that current. The corner tables below are those runs, and so are the crossings' figures that follow them.

.. list-table::
   :header-rows: 1

   * - Variable
     - Values
   * - A1 tail current
     - 0.4, 0.45, 0.5 mA
   * - Load at 27 C
     - 2.47, 2.63, 2.8 kOhm
   * - Input common mode
     - 1, 1.1 V


.. list-table::
   :header-rows: 1

   * - Stage
     - Candidates in
     - Candidates out
     - Runs
   * - Cancellation at tt
     - 18
     - 12
     - 18
   * - Screen at ss_cold, ss_hot, fs_hot, ss_hot_low, fs_hot_low, ff_hot_high, sf_hot_high
     - 12
     - 6
     - 84
   * - Composite at every corner and crossing
     - 6
     - 1
     - 198
   * - Verification at every corner and crossing
     - 1
     - 1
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
     - 8.97
     - 13.78
     - 459
     - 1.048
     - 0.772
     - 0.935
     - 0.949
     - 2.467
   * - tt_cold
     - 10.43
     - 15.13
     - 471
     - 1.071
     - 0.767
     - 0.929
     - 0.941
     - 2.410
   * - tt_hot
     - 7.51
     - 12.52
     - 438
     - 1.007
     - 0.774
     - 0.938
     - 0.957
     - 2.592
   * - ss_cold
     - 10.17
     - 14.88
     - 461
     - 1.082
     - 0.763
     - 0.923
     - 0.936
     - 2.391
   * - ss_hot
     - 7.24
     - 12.26
     - 427
     - 1.020
     - 0.769
     - 0.929
     - 0.952
     - 2.572
   * - ff_cold
     - 10.69
     - 15.38
     - 483
     - 1.061
     - 0.771
     - 0.935
     - 0.945
     - 2.428
   * - ff_hot
     - 7.76
     - 12.76
     - 450
     - 0.995
     - 0.778
     - 0.946
     - 0.961
     - 2.612
   * - sf_cold
     - 10.49
     - 15.20
     - 496
     - 1.064
     - 0.773
     - 0.939
     - 0.949
     - 2.410
   * - sf_hot
     - 7.54
     - 12.57
     - 462
     - 0.999
     - 0.780
     - 0.949
     - 0.964
     - 2.592
   * - fs_cold
     - 10.36
     - 15.06
     - 450
     - 1.079
     - 0.760
     - 0.918
     - 0.932
     - 2.410
   * - fs_hot
     - 7.46
     - 12.45
     - 416
     - 1.017
     - 0.766
     - 0.925
     - 0.949
     - 2.592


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
     - 102
     - 0.302
     - 158
     - 417
   * - tt_cold
     - 0.233
     - 0.115
     - 117
     - 0.279
     - 164
     - 466
   * - tt_hot
     - 0.262
     - 0.183
     - 79
     - 0.329
     - 146
     - 328
   * - ss_cold
     - 0.216
     - 0.116
     - 99
     - 0.263
     - 147
     - 496
   * - ss_hot
     - 0.245
     - 0.185
     - 60
     - 0.312
     - 127
     - 358
   * - ff_cold
     - 0.249
     - 0.114
     - 135
     - 0.296
     - 181
     - 436
   * - ff_hot
     - 0.279
     - 0.181
     - 98
     - 0.345
     - 164
     - 298
   * - sf_cold
     - 0.258
     - 0.116
     - 142
     - 0.305
     - 190
     - 431
   * - sf_hot
     - 0.288
     - 0.183
     - 104
     - 0.355
     - 171
     - 293
   * - fs_cold
     - 0.207
     - 0.115
     - 92
     - 0.253
     - 138
     - 502
   * - fs_hot
     - 0.237
     - 0.183
     - 54
     - 0.303
     - 120
     - 365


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
     - −45.5
     - −38.1
     - −70.9
     - 25.3
     - 0.26
     - 1.223
   * - tt_cold
     - −42.0
     - −34.7
     - −64.5
     - 22.5
     - 0.60
     - 1.240
   * - tt_hot
     - −48.9
     - −41.3
     - −67.4
     - 18.3
     - −0.18
     - 1.192
   * - ss_cold
     - −42.4
     - −35.0
     - −66.8
     - 24.3
     - 0.47
     - 1.248
   * - ss_hot
     - −49.4
     - −41.7
     - −65.7
     - 16.1
     - −0.40
     - 1.202
   * - ff_cold
     - −41.5
     - −34.3
     - −62.6
     - 20.9
     - 0.72
     - 1.232
   * - ff_hot
     - −48.4
     - −41.0
     - −69.4
     - 20.9
     - 0.04
     - 1.182
   * - sf_cold
     - −41.9
     - −34.7
     - −64.5
     - 22.4
     - 0.62
     - 1.234
   * - sf_hot
     - −48.8
     - −41.3
     - −68.7
     - 19.8
     - −0.05
     - 1.185
   * - fs_cold
     - −42.0
     - −34.7
     - −64.8
     - 22.7
     - 0.57
     - 1.247
   * - fs_hot
     - −49.1
     - −41.3
     - −66.3
     - 17.1
     - −0.31
     - 1.200


Crossings
---------

At the crossings the chosen design is held to the specification's rows, not to the sizing budgets.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Bandwidth (MHz)
     - Output (V)
     - Supply (mA)
     - Composite (dBc)
     - Improvement (dB)
   * - tt_high
     - 9.89
     - 407
     - 0.946
     - 0.771
     - −69.6
     - 24.2
   * - tt_cold_high
     - 11.38
     - 417
     - 0.972
     - 0.767
     - −64.6
     - 22.6
   * - tt_hot_high
     - 8.34
     - 390
     - 0.900
     - 0.774
     - −70.6
     - 22.2
   * - ss_cold_high
     - 11.13
     - 408
     - 0.984
     - 0.763
     - −66.7
     - 24.2
   * - ss_hot_high
     - 8.10
     - 380
     - 0.914
     - 0.769
     - −71.8
     - 22.7
   * - ff_cold_high
     - 11.62
     - 429
     - 0.961
     - 0.771
     - −62.5
     - 20.9
   * - ff_hot_high
     - 8.55
     - 403
     - 0.886
     - 0.778
     - −64.9
     - 17.2
   * - sf_cold_high
     - 11.43
     - 440
     - 0.964
     - 0.773
     - −64.1
     - 22.1
   * - sf_hot_high
     - 8.33
     - 414
     - 0.890
     - 0.780
     - −65.2
     - 17.2
   * - fs_cold_high
     - 11.32
     - 399
     - 0.982
     - 0.760
     - −65.2
     - 23.1
   * - fs_hot_high
     - 8.32
     - 370
     - 0.911
     - 0.766
     - −71.8
     - 23.1
   * - tt_low
     - 7.78
     - 533
     - 1.156
     - 0.772
     - −72.6
     - 26.9
   * - tt_cold_low
     - 9.23
     - 548
     - 1.176
     - 0.767
     - −62.8
     - 20.8
   * - tt_hot_low
     - 6.37
     - 508
     - 1.121
     - 0.774
     - −65.8
     - 16.4
   * - ss_cold_low
     - 8.95
     - 537
     - 1.185
     - 0.763
     - −65.1
     - 22.6
   * - ss_hot_low
     - 6.09
     - 498
     - 1.132
     - 0.769
     - −64.7
     - 14.9
   * - ff_cold_low
     - 9.49
     - 561
     - 1.167
     - 0.771
     - −61.0
     - 19.3
   * - ff_hot_low
     - 6.64
     - 521
     - 1.111
     - 0.779
     - −67.1
     - 18.2
   * - sf_cold_low
     - 9.29
     - 576
     - 1.170
     - 0.773
     - −62.8
     - 20.8
   * - sf_hot_low
     - 6.42
     - 535
     - 1.114
     - 0.781
     - −66.1
     - 16.8
   * - fs_cold_low
     - 9.14
     - 524
     - 1.183
     - 0.761
     - −63.0
     - 20.9
   * - fs_hot_low
     - 6.30
     - 485
     - 1.129
     - 0.767
     - −65.5
     - 16.0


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
     - 7.24 dB
     - ss_hot
     - met
   * - Supply current
     - 1.2 mA planned, 2.2 mA allowed
     - 0.780 mA
     - sf_hot
     - met
   * - Tail 1 headroom, Vds less Vdsat
     - 50 mV at ss_cold
     - 99 mV
     - ss_cold
     - met
   * - Tail 2 headroom, Vds less Vdsat
     - 50 mV at ss_cold
     - 147 mV
     - ss_cold
     - met
   * - A1 Vds less Vdsat at peak swing
     - 100 mV
     - 293 mV
     - sf_hot
     - met
   * - R at 125 C with 160 fF
     - 300 MHz at least
     - 381 MHz (2.612 kOhm)
     - ff_hot
     - met
   * - Bandwidth with 100 fF, schematic
     - 300 MHz at least
     - 416 MHz
     - fs_hot
     - met
   * - Improvement
     - 10 dB at least
     - 16.1 dB
     - ss_hot
     - met
   * - Composite IMD3
     - -50 dBc at most
     - -62.6 dBc
     - ff_cold
     - met
   * - Prediction error
     - 2 dB at most at tt
     - 1.41 dB
     - tt
     - met
   * - Improvement at tt, stretch
     - 20 dB at least
     - 25.3 dB
     - tt
     - met
   * - Offset, mean and three sigma, stretch
     - within 5 mV
     - 10.7 mV
     - tt
     - not met


Prediction against depth
------------------------

At tt the A2 current is stepped across the null with the rest of the design fixed. The prediction applies the two-tone relation and the cancellation condition to the A1-only and A2-only runs at each current, subtracts the two products as amplitudes, and is compared with the composite. The composite is deepest at 1.00 times the chosen current, with 25.3 dB of improvement, while the one-pair runs put the null at 0.93 times it. The prediction error is 1.41 dB at the chosen current and from 2.49 to 14.95 dB at the other currents of the ladder. The 2 dB budget therefore holds only where the predicted and simulated curves cross, and a shift of the composite by a few percent of A2 current, from extraction for example, takes the error past it.

.. list-table::
   :header-rows: 1

   * - A2 current (uA)
     - Share of chosen
     - Residual (dB)
     - Improvement (dB)
     - Composite (dBc)
     - Predicted (dBc)
     - Error (dB)
   * - 119.3
     - 0.80
     - −0.41
     - 16.8
     - −62.5
     - −68.0
     - 5.74
   * - 126.7
     - 0.85
     - −0.26
     - 18.5
     - −64.1
     - −71.9
     - 8.11
   * - 134.2
     - 0.90
     - −0.09
     - 20.5
     - −66.2
     - −80.4
     - 14.95
   * - 141.6
     - 0.95
     - 0.08
     - 23.0
     - −68.7
     - −81.7
     - 13.04
   * - 149.1
     - 1.00
     - 0.26
     - 25.3
     - −70.9
     - −71.6
     - 1.41
   * - 156.6
     - 1.05
     - 0.44
     - 24.9
     - −70.6
     - −66.8
     - 5.53
   * - 164.0
     - 1.10
     - 0.63
     - 22.2
     - −67.8
     - −63.6
     - 4.94
   * - 171.5
     - 1.15
     - 0.82
     - 19.3
     - −64.9
     - −61.2
     - 4.00
   * - 178.9
     - 1.20
     - 1.02
     - 16.8
     - −62.5
     - −59.3
     - 3.32
   * - 186.4
     - 1.25
     - 1.21
     - 14.8
     - −60.5
     - −57.7
     - 2.84
   * - 193.8
     - 1.30
     - 1.41
     - 13.1
     - −58.7
     - −56.3
     - 2.49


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
     - 0.846
     - 153
     - 7.43
     - −63.0
     - 15.6
   * - ff_hot
     - 1.70
     - 0.896
     - 201
     - 7.57
     - −69.7
     - 21.7
   * - ff_hot
     - 1.75
     - 0.945
     - 249
     - 7.67
     - −71.4
     - 23.1
   * - ff_hot
     - 1.80
     - 0.995
     - 298
     - 7.76
     - −69.4
     - 20.9
   * - ff_hot
     - 1.85
     - 1.045
     - 347
     - 7.83
     - −67.9
     - 19.2
   * - ff_hot
     - 1.90
     - 1.095
     - 396
     - 7.89
     - −67.1
     - 18.3
   * - sf_hot
     - 1.65
     - 0.849
     - 148
     - 7.21
     - −62.9
     - 15.3
   * - sf_hot
     - 1.70
     - 0.899
     - 196
     - 7.35
     - −70.2
     - 21.9
   * - sf_hot
     - 1.75
     - 0.949
     - 244
     - 7.46
     - −71.3
     - 22.6
   * - sf_hot
     - 1.80
     - 0.999
     - 293
     - 7.54
     - −68.7
     - 19.8
   * - sf_hot
     - 1.85
     - 1.049
     - 341
     - 7.62
     - −67.1
     - 18.1
   * - sf_hot
     - 1.90
     - 1.099
     - 390
     - 7.68
     - −66.2
     - 17.1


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
     - 2.289
     - 6.60
     - 493
     - 1.100
     - 16.5
   * - 0.850
     - ss_hot
     - 2.271
     - 6.32
     - 482
     - 1.111
     - 14.9
   * - 0.850
     - ff_hot
     - 2.306
     - 6.87
     - 506
     - 1.089
     - 18.3
   * - 0.850
     - sf_hot
     - 2.289
     - 6.65
     - 520
     - 1.092
     - 17.0
   * - 0.850
     - fs_hot
     - 2.289
     - 6.53
     - 470
     - 1.108
     - 16.0
   * - 0.925
     - tt_hot
     - 2.440
     - 7.08
     - 463
     - 1.053
     - 17.0
   * - 0.925
     - ss_hot
     - 2.422
     - 6.81
     - 453
     - 1.065
     - 15.2
   * - 0.925
     - ff_hot
     - 2.459
     - 7.34
     - 476
     - 1.042
     - 19.1
   * - 0.925
     - sf_hot
     - 2.440
     - 7.12
     - 489
     - 1.046
     - 17.9
   * - 0.925
     - fs_hot
     - 2.440
     - 7.02
     - 442
     - 1.063
     - 16.3
   * - 1.000
     - tt_hot
     - 2.592
     - 7.51
     - 438
     - 1.007
     - 18.3
   * - 1.000
     - ss_hot
     - 2.572
     - 7.24
     - 427
     - 1.020
     - 16.1
   * - 1.000
     - ff_hot
     - 2.612
     - 7.76
     - 450
     - 0.995
     - 20.9
   * - 1.000
     - sf_hot
     - 2.592
     - 7.54
     - 462
     - 0.999
     - 19.8
   * - 1.000
     - fs_hot
     - 2.592
     - 7.46
     - 416
     - 1.017
     - 17.1
   * - 1.075
     - tt_hot
     - 2.743
     - 7.90
     - 415
     - 0.961
     - 20.9
   * - 1.075
     - ss_hot
     - 2.722
     - 7.64
     - 405
     - 0.974
     - 17.8
   * - 1.075
     - ff_hot
     - 2.765
     - 8.13
     - 427
     - 0.948
     - 23.6
   * - 1.075
     - sf_hot
     - 2.743
     - 7.92
     - 440
     - 0.952
     - 23.3
   * - 1.075
     - fs_hot
     - 2.743
     - 7.85
     - 395
     - 0.972
     - 18.8
   * - 1.150
     - tt_hot
     - 2.895
     - 8.24
     - 396
     - 0.915
     - 23.5
   * - 1.150
     - ss_hot
     - 2.873
     - 8.00
     - 386
     - 0.929
     - 21.3
   * - 1.150
     - ff_hot
     - 2.917
     - 8.46
     - 408
     - 0.901
     - 19.7
   * - 1.150
     - sf_hot
     - 2.895
     - 8.24
     - 419
     - 0.906
     - 19.9
   * - 1.150
     - fs_hot
     - 2.895
     - 8.21
     - 376
     - 0.926
     - 21.9


Input common-mode window
------------------------

Every corner meets the gain, bandwidth, IMD3 and improvement rows of the specification from 1.00 V, the lowest value swept, to 1.30 V of input common mode. The table gives the worst corner's figure at each value, and the tail 1 headroom at ss_cold.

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
     - 7.00
     - 414
     - -62.6
     - 14.5
     - 21
     - 404
   * - 1.05
     - 7.19
     - 415
     - -62.3
     - 15.1
     - 59
     - 345
   * - 1.10
     - 7.24
     - 416
     - -62.6
     - 16.1
     - 99
     - 293
   * - 1.15
     - 7.24
     - 418
     - -63.0
     - 17.3
     - 140
     - 244
   * - 1.20
     - 7.19
     - 421
     - -63.3
     - 19.3
     - 180
     - 197
   * - 1.25
     - 7.12
     - 423
     - -63.2
     - 16.3
     - 222
     - 151
   * - 1.30
     - 7.01
     - 426
     - -57.2
     - 10.1
     - 263
     - 107
   * - 1.35
     - 6.87
     - 430
     - -51.0
     - 4.6
     - 304
     - 63
   * - 1.40
     - 6.61
     - 435
     - -45.2
     - 0.0
     - 346
     - 21


Offset
------

The mismatch samples at tt with seeds 1 to 40 give an input-referred offset of -0.84 mV mean and 3.27 mV sigma, so mean less and plus three sigma is -10.7 to 9.0 mV against the stretch row's 5 mV. The kit's threshold and sheet-resistance mismatch, referred through gm1 - gm2, give 2.72 mV sigma by hand. Since sigma falls as the square root of the area, the pairs and loads would need 4.5 times their area to meet it, and the stretch row stays unmet.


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
     - 9.013 dB
     - 8.969 dB
     - +0.04 dB
     - (gm1 - gm2) over 1/R plus the drain conductances
   * - bandwidth
     - 518.1 MHz
     - 458.8 MHz
     - +12.9%
     - 1/(2 pi R C) with the drain capacitances and 100 fF
   * - output common mode
     - 1.048 V
     - 1.048 V
     - +0.0%
     - vdd less R times the drain currents of one side
   * - A1-only OIP3
     - 10.61 dBV
     - 10.18 dBV
     - +0.43 dB
     - DC transfer fit, thesis equation 3.25, against the two-tone relation on the tones
   * - A1-only IMD3
     - -45.71 dBc
     - -45.51 dBc
     - -0.21 dB
     - 3/4 c3/c1 A^2 from the DC transfer fit
   * - tail1 against N times its reference
     - 0.8343 
     - 0.9354 
     - -10.8%
     - 1 + (Vds5 - Vds7) gds/Id of the output device
   * - supply current
     - 0.8114 mA
     - 0.7716 mA
     - +5.2%
     - tails at N times the references, plus the references
