Sizing study
============

The transconductor is two nfet_01v8 differential pairs on one pair of res_high_po loads. A1 runs at the higher overdrive, and A2, with its drains crossed onto the loads, cancels A1's third-order product. Each tail is a mirror of N times a reference unit fed from ``ibias1`` or ``ibias2``. The study chooses the sizes of both pairs, the tail currents, the mirror, the load and the input common mode from schematic-level ngspice runs with the kit models, 1.8 V and 100 fF on each output. The worst-case improvement of the chosen design is 19.7 dB, at ss_hot.

This page and ``design/sizing.toml`` are written by ``python -m analysis.sizing`` at commit 44fabcb, with ngspice 45 and 8 runs in parallel, one thread each. Every figure on this page comes from that run.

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
     - 16 each
     - 2 on each drain net
   * - M3, M4
     - A2 pair, drains crossed
     - 2.00
     - 1.00
     - 10 each
     - 2 on each drain net
   * - M5, M7
     - A1 tail and reference
     - 4.00
     - 1.00
     - 32 and 8
     - none
   * - M6, M8
     - A2 tail and reference
     - 4.00
     - 1.00
     - 12 and 3
     - none
   * - RP, RN
     - loads, res_high_po
     - 1.41
     - 12.23
     - 1 each
     - none


Every finger is one kit device with the diffusion of an unshared finger, as the kit's symbols give it, and a dummy has its gate and far side on ``vss``.

.. list-table::
   :header-rows: 1

   * - Operating condition
     - Value
   * - Supply
     - 1.8 V
   * - Input common mode
     - 1.20 V
   * - ibias1, ibias2
     - 100.00 and 33.10 uA
   * - Tail currents at N = 4
     - 400.0 and 132.4 uA
   * - Load at tt
     - 3.095 kOhm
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
     - 87
     - 144
   * - Screen at ss_cold, ss_hot, fs_hot
     - 87
     - 28
     - 261
   * - Composite at every corner
     - 28
     - 16
     - 308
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
     - 8.44
     - 13.85
     - 389
     - 1.012
     - 0.642
     - 0.954
     - 0.963
     - 3.095
   * - tt_cold
     - 9.93
     - 15.21
     - 400
     - 1.038
     - 0.639
     - 0.948
     - 0.955
     - 3.013
   * - tt_hot
     - 6.90
     - 12.60
     - 371
     - 0.962
     - 0.645
     - 0.959
     - 0.971
     - 3.271
   * - ss_cold
     - 9.68
     - 14.96
     - 393
     - 1.048
     - 0.636
     - 0.943
     - 0.951
     - 2.989
   * - ss_hot
     - 6.68
     - 12.36
     - 363
     - 0.973
     - 0.643
     - 0.954
     - 0.967
     - 3.246
   * - ff_cold
     - 10.17
     - 15.45
     - 409
     - 1.029
     - 0.641
     - 0.952
     - 0.959
     - 3.036
   * - ff_hot
     - 7.10
     - 12.83
     - 381
     - 0.952
     - 0.648
     - 0.964
     - 0.974
     - 3.297
   * - sf_cold
     - 9.97
     - 15.26
     - 419
     - 1.033
     - 0.642
     - 0.955
     - 0.962
     - 3.013
   * - sf_hot
     - 6.88
     - 12.63
     - 391
     - 0.956
     - 0.649
     - 0.966
     - 0.977
     - 3.271
   * - fs_cold
     - 9.88
     - 15.15
     - 384
     - 1.044
     - 0.635
     - 0.940
     - 0.948
     - 3.013
   * - fs_hot
     - 6.90
     - 12.56
     - 355
     - 0.969
     - 0.641
     - 0.952
     - 0.964
     - 3.271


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
     - 0.327
     - 0.144
     - 183
     - 0.379
     - 242
     - 305
   * - tt_cold
     - 0.314
     - 0.115
     - 199
     - 0.358
     - 248
     - 359
   * - tt_hot
     - 0.342
     - 0.183
     - 158
     - 0.404
     - 230
     - 207
   * - ss_cold
     - 0.297
     - 0.116
     - 180
     - 0.341
     - 230
     - 388
   * - ss_hot
     - 0.324
     - 0.185
     - 138
     - 0.388
     - 211
     - 235
   * - ff_cold
     - 0.331
     - 0.114
     - 217
     - 0.374
     - 266
     - 330
   * - ff_hot
     - 0.359
     - 0.181
     - 177
     - 0.421
     - 248
     - 180
   * - sf_cold
     - 0.340
     - 0.116
     - 224
     - 0.384
     - 274
     - 326
   * - sf_hot
     - 0.367
     - 0.183
     - 184
     - 0.430
     - 256
     - 175
   * - fs_cold
     - 0.288
     - 0.115
     - 173
     - 0.332
     - 222
     - 392
   * - fs_hot
     - 0.316
     - 0.183
     - 132
     - 0.378
     - 204
     - 240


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
     - −45.4
     - −38.8
     - −69.3
     - 23.7
     - 0.29
     - 1.209
   * - tt_cold
     - −42.0
     - −35.3
     - −66.2
     - 24.1
     - 0.46
     - 1.229
   * - tt_hot
     - −48.6
     - −42.1
     - −71.6
     - 22.9
     - 0.21
     - 1.172
   * - ss_cold
     - −42.4
     - −35.6
     - −67.3
     - 24.7
     - 0.34
     - 1.236
   * - ss_hot
     - −49.2
     - −42.5
     - −69.1
     - 19.7
     - −0.05
     - 1.180
   * - ff_cold
     - −41.5
     - −34.9
     - −64.7
     - 23.0
     - 0.58
     - 1.222
   * - ff_hot
     - −47.9
     - −41.8
     - −69.4
     - 21.3
     - 0.51
     - 1.164
   * - sf_cold
     - −41.9
     - −35.3
     - −66.1
     - 24.1
     - 0.50
     - 1.225
   * - sf_hot
     - −48.3
     - −42.1
     - −69.8
     - 21.3
     - 0.49
     - 1.168
   * - fs_cold
     - −42.0
     - −35.3
     - −66.3
     - 24.1
     - 0.42
     - 1.233
   * - fs_hot
     - −48.8
     - −42.1
     - −69.3
     - 20.3
     - 0.00
     - 1.177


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
     - 6.68 dB
     - ss_hot
     - met
   * - Supply current
     - 1.2 mA planned, 2.2 mA allowed
     - 0.649 mA
     - sf_hot
     - met
   * - Tail 1 headroom, Vds less Vdsat
     - 50 mV at ss_cold
     - 180 mV
     - ss_cold
     - met
   * - Tail 2 headroom, Vds less Vdsat
     - 50 mV at ss_cold
     - 230 mV
     - ss_cold
     - met
   * - A1 Vds less Vdsat at peak swing
     - 100 mV
     - 175 mV
     - sf_hot
     - met
   * - R at 125 C with 160 fF
     - 300 MHz at least
     - 302 MHz (3.297 kOhm)
     - ff_hot
     - met
   * - Bandwidth with 100 fF, schematic
     - 300 MHz at least
     - 355 MHz
     - fs_hot
     - met
   * - Improvement
     - 10 dB at least
     - 19.7 dB
     - ss_hot
     - met
   * - Composite IMD3
     - -50 dBc at most
     - -64.7 dBc
     - ff_cold
     - met
   * - Prediction error
     - 2 dB at most at tt
     - 1.39 dB
     - tt
     - met
   * - Improvement at tt, stretch
     - 20 dB at least
     - 23.7 dB
     - tt
     - met
   * - Offset, mean and three sigma, stretch
     - within 5 mV
     - 9.7 mV
     - tt
     - not met


Prediction against depth
------------------------

At tt the A2 current is stepped across the null with the rest of the design fixed. The prediction applies the two-tone relation and the cancellation condition to the A1-only and A2-only runs at each current, subtracts the two products as amplitudes, and is compared with the composite. The composite is deepest at 1.00 times the chosen current, with 23.7 dB of improvement, while the one-pair runs put the null at 0.93 times it. The prediction error is 1.39 dB at the chosen current and from 2.78 to 14.71 dB at the other currents of the ladder. The 2 dB budget therefore holds only where the predicted and simulated curves cross, and a shift of the composite by a few percent of A2 current, from extraction for example, takes the error past it.

.. list-table::
   :header-rows: 1

   * - A2 current (uA)
     - Share of chosen
     - Residual (dB)
     - Improvement (dB)
     - Composite (dBc)
     - Predicted (dBc)
     - Error (dB)
   * - 105.9
     - 0.80
     - −0.48
     - 15.2
     - −60.8
     - −66.0
     - 5.55
   * - 112.5
     - 0.85
     - −0.30
     - 16.8
     - −62.4
     - −69.9
     - 7.94
   * - 119.2
     - 0.90
     - −0.11
     - 18.8
     - −64.4
     - −78.4
     - 14.71
   * - 125.8
     - 0.95
     - 0.09
     - 21.4
     - −67.0
     - −80.2
     - 13.28
   * - 132.4
     - 1.00
     - 0.29
     - 23.7
     - −69.3
     - −70.0
     - 1.39
   * - 139.0
     - 1.05
     - 0.50
     - 23.7
     - −69.3
     - −65.2
     - 6.16
   * - 145.6
     - 1.10
     - 0.70
     - 21.0
     - −66.6
     - −62.0
     - 5.56
   * - 152.3
     - 1.15
     - 0.92
     - 18.1
     - −63.7
     - −59.6
     - 4.50
   * - 158.9
     - 1.20
     - 1.13
     - 15.6
     - −61.2
     - −57.7
     - 3.72
   * - 165.5
     - 1.25
     - 1.34
     - 13.6
     - −59.2
     - −56.1
     - 3.18
   * - 172.1
     - 1.30
     - 1.55
     - 11.9
     - −57.4
     - −54.7
     - 2.78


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
     - 0.802
     - 39
     - 6.41
     - −47.8
     - 2.2
   * - ff_hot
     - 1.70
     - 0.852
     - 85
     - 6.72
     - −54.3
     - 7.8
   * - ff_hot
     - 1.75
     - 0.902
     - 132
     - 6.94
     - −61.6
     - 14.1
   * - ff_hot
     - 1.80
     - 0.952
     - 180
     - 7.10
     - −69.4
     - 21.3
   * - ff_hot
     - 1.85
     - 1.002
     - 228
     - 7.23
     - −71.1
     - 22.6
   * - ff_hot
     - 1.90
     - 1.052
     - 276
     - 7.33
     - −68.3
     - 19.6
   * - sf_hot
     - 1.65
     - 0.807
     - 35
     - 6.15
     - −47.3
     - 1.5
   * - sf_hot
     - 1.70
     - 0.857
     - 80
     - 6.48
     - −53.9
     - 7.1
   * - sf_hot
     - 1.75
     - 0.907
     - 127
     - 6.71
     - −61.3
     - 13.6
   * - sf_hot
     - 1.80
     - 0.956
     - 175
     - 6.88
     - −69.8
     - 21.3
   * - sf_hot
     - 1.85
     - 1.006
     - 223
     - 7.01
     - −71.0
     - 22.2
   * - sf_hot
     - 1.90
     - 1.056
     - 272
     - 7.11
     - −67.8
     - 18.7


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
     - 2.824
     - 5.93
     - 424
     - 1.077
     - 16.1
   * - 0.850
     - ss_hot
     - 2.802
     - 5.67
     - 416
     - 1.086
     - 14.6
   * - 0.850
     - ff_hot
     - 2.846
     - 6.17
     - 434
     - 1.068
     - 17.9
   * - 0.850
     - sf_hot
     - 2.824
     - 5.95
     - 445
     - 1.072
     - 17.0
   * - 0.850
     - fs_hot
     - 2.824
     - 5.90
     - 406
     - 1.082
     - 15.5
   * - 0.925
     - tt_hot
     - 3.046
     - 6.45
     - 396
     - 1.020
     - 18.2
   * - 0.925
     - ss_hot
     - 3.023
     - 6.21
     - 387
     - 1.030
     - 16.0
   * - 0.925
     - ff_hot
     - 3.070
     - 6.68
     - 405
     - 1.010
     - 21.0
   * - 0.925
     - sf_hot
     - 3.046
     - 6.46
     - 415
     - 1.014
     - 20.4
   * - 0.925
     - fs_hot
     - 3.046
     - 6.43
     - 378
     - 1.026
     - 16.8
   * - 1.000
     - tt_hot
     - 3.271
     - 6.90
     - 371
     - 0.962
     - 22.9
   * - 1.000
     - ss_hot
     - 3.246
     - 6.68
     - 363
     - 0.973
     - 19.7
   * - 1.000
     - ff_hot
     - 3.297
     - 7.10
     - 381
     - 0.952
     - 21.3
   * - 1.000
     - sf_hot
     - 3.271
     - 6.88
     - 391
     - 0.956
     - 21.3
   * - 1.000
     - fs_hot
     - 3.271
     - 6.90
     - 355
     - 0.969
     - 20.3
   * - 1.075
     - tt_hot
     - 3.496
     - 7.25
     - 352
     - 0.905
     - 15.7
   * - 1.075
     - ss_hot
     - 3.469
     - 7.06
     - 343
     - 0.916
     - 21.1
   * - 1.075
     - ff_hot
     - 3.523
     - 7.42
     - 362
     - 0.894
     - 11.4
   * - 1.075
     - sf_hot
     - 3.496
     - 7.19
     - 371
     - 0.899
     - 10.9
   * - 1.075
     - fs_hot
     - 3.496
     - 7.29
     - 335
     - 0.912
     - 21.2
   * - 1.150
     - tt_hot
     - 3.719
     - 7.49
     - 337
     - 0.848
     - 6.8
   * - 1.150
     - ss_hot
     - 3.690
     - 7.34
     - 327
     - 0.860
     - 10.7
   * - 1.150
     - ff_hot
     - 3.748
     - 7.60
     - 348
     - 0.836
     - 3.5
   * - 1.150
     - sf_hot
     - 3.719
     - 7.36
     - 357
     - 0.841
     - 2.9
   * - 1.150
     - fs_hot
     - 3.719
     - 7.57
     - 320
     - 0.855
     - 11.2


Input common-mode window
------------------------

Every corner meets the gain, bandwidth, IMD3 and improvement rows of the specification from 1.00 V, the lowest value swept, to 1.25 V of input common mode. The table gives the worst corner's figure at each value, and the tail 1 headroom at ss_cold.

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
     - 6.50
     - 348
     - -63.4
     - 13.8
     - 21
     - 383
   * - 1.05
     - 6.69
     - 349
     - -64.0
     - 14.5
     - 59
     - 323
   * - 1.10
     - 6.75
     - 351
     - -64.2
     - 15.7
     - 99
     - 271
   * - 1.15
     - 6.73
     - 353
     - -64.5
     - 17.1
     - 139
     - 222
   * - 1.20
     - 6.68
     - 355
     - -64.7
     - 19.7
     - 180
     - 175
   * - 1.25
     - 6.59
     - 358
     - -61.9
     - 14.0
     - 221
     - 129
   * - 1.30
     - 6.46
     - 361
     - -54.7
     - 7.7
     - 263
     - 85
   * - 1.35
     - 6.26
     - 365
     - -48.4
     - 2.3
     - 304
     - 42
   * - 1.40
     - 5.83
     - 370
     - -42.8
     - -2.1
     - 346
     - 1


Offset
------

The mismatch samples at tt with seeds 1 to 40 give an input-referred offset of -0.61 mV mean and 3.02 mV sigma, so mean less and plus three sigma is -9.7 to 8.5 mV against the stretch row's 5 mV. The kit's threshold and sheet-resistance mismatch, referred through gm1 - gm2, give 2.80 mV sigma by hand. Since sigma falls as the square root of the area, the pairs and loads would need 3.7 times their area to meet it, and the stretch row stays unmet.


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
     - 8.484 dB
     - 8.44 dB
     - +0.04 dB
     - (gm1 - gm2) over 1/R plus the drain conductances
   * - bandwidth
     - 432.6 MHz
     - 389.3 MHz
     - +11.1%
     - 1/(2 pi R C) with the drain capacitances and 100 fF
   * - output common mode
     - 1.012 V
     - 1.012 V
     - +0.0%
     - vdd less R times the drain currents of one side
   * - A1-only OIP3
     - 10.66 dBV
     - 10.13 dBV
     - +0.53 dB
     - DC transfer fit, thesis equation 3.25, against the two-tone relation on the tones
   * - A1-only IMD3
     - -45.67 dBc
     - -45.42 dBc
     - -0.25 dB
     - 3/4 c3/c1 A^2 from the DC transfer fit
   * - tail1 against N times its reference
     - 0.9222 
     - 0.9543 
     - -3.4%
     - 1 + (Vds5 - Vds7) gds/Id of the output device
   * - supply current
     - 0.6655 mA
     - 0.6424 mA
     - +3.6%
     - tails at N times the references, plus the references
