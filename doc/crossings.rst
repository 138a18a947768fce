Corner crossings
================

The blocks are run at corners beyond the three of the specification, in which process, supply,
temperature and passives move apart. These runs are not part of the sign-off. Every figure comes
from the schematic cells, with the DAC array extracted from its drawn layout wherever a bench holds
it, run on 2026-12-22 from commit ab5a7981b1ed by ``make crossings``, which runs the
shortest bench of each block once at each crossing, without mismatch. This document is generated
by ``scripts/crossings_report.py`` from those runs and is not edited by hand.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_0c_1v62_low
     - ss
     - 1.62 V
     - 0 °C
     - low
   * - ff_70c_1v62_low
     - ff
     - 1.62 V
     - 70 °C
     - low
   * - ff_70c_1v98_high
     - ff
     - 1.98 V
     - 70 °C
     - high
   * - ss_70c_1v62_high
     - ss
     - 1.62 V
     - 70 °C
     - high
   * - sf_27c_1v62
     - sf
     - 1.62 V
     - 27 °C
     - typical
   * - fs_27c_1v62
     - fs
     - 1.62 V
     - 27 °C
     - typical

Figures
-------

A figure printed more than once by its bench (one value per OTA, or per trim bit) lists every
value. A value that misses a row of the project is marked miss. Rows with mismatch samples
are judged here on the nominal run.

``ota``
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_0c_1v62_low
     - ff_70c_1v62_low
     - ff_70c_1v98_high
     - ss_70c_1v62_high
     - sf_27c_1v62
     - fs_27c_1v62
   * - ``trim_code``
     -
     - 352
     - 389
     - 68
     - 46
     - 178
     - 178
   * - ``gain_db``
     - at least 60 dB
     - 74.49, 75.97
     - 68.84, 70.47
     - 70.8, 72.25
     - 73.82, 75.19
     - 75.35, 76.76
     - 71.14, 72.61
   * - ``gbw_mhz``
     - at least 10 MHz
     - 42.29, 47.36
     - 34.07, 38.12
     - 36.71, 46.04
     - 33.03, 38.96
     - 42.21, 49.94
     - 37.12, 42.72
   * - ``pm_deg``
     - at least 60 deg
     - 63.56, 62.79
     - 66.45, 66.16
     - 81.27, 78.84
     - 79.41, 78.89
     - 75.69, 74.6
     - 70.23, 69.36
   * - ``ota1_tail_v``
     -
     - 0.2264
     - 0.2922
     - 0.2941
     - 0.2778
     - 0.274
     - 0.2395
   * - ``ota1_pair_vds_v``
     -
     - 0.2
     - 0.2358
     - 0.3332
     - 0.2759
     - 0.2378
     - 0.262
   * - ``ota1_swing_v``
     -
     - 0.5105
     - 0.4846
     - 0.6782
     - 0.7144
     - 0.6003
     - 0.6003
   * - ``ota1_gain_at_swing_db``
     -
     - 73.51
     - 67.57
     - 69.25
     - 72.35
     - 74.33
     - 69.66
   * - ``cmfb_gain_db``
     -
     - 49.07, 52.26
     - 50.69, 54.98
     - 51.77, 54.88
     - 51.77, 54.52
     - 49.84, 53.13
     - 50.79, 53.51
   * - ``cmfb_ugf_mhz``
     -
     - 10.63, 11.26
     - 8.361, 8.918
     - 6.238, 6.564
     - 7.111, 7.502
     - 7.415, 7.804
     - 8.749, 9.287
   * - ``cmfb_pm_deg``
     - at least 45 deg
     - 50.9, 48.17
     - 57.46, 55.33
     - 69, 68.24
     - 64.98, 63.79
     - 64.3, 63.21
     - 57.63, 55.56
   * - ``ota2_tail_v``
     -
     - 0.2103
     - 0.2728
     - 0.2753
     - 0.2625
     - 0.2551
     - 0.2248
   * - ``ota2_pair_vds_v``
     -
     - 0.2006
     - 0.2366
     - 0.3339
     - 0.2766
     - 0.2386
     - 0.2626
   * - ``ota2_swing_v``
     -
     - 0.5105
     - 0.4846
     - 0.6782
     - 0.7144
     - 0.6003
     - 0.6003
   * - ``ota2_gain_at_swing_db``
     -
     - 75.29
     - 69.58
     - 71.14
     - 74.03
     - 76.01
     - 71.53

``comparator``
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_0c_1v62_low
     - ff_70c_1v62_low
     - ff_70c_1v98_high
     - ss_70c_1v62_high
     - sf_27c_1v62
     - fs_27c_1v62
   * - ``q_sample``
     -
     - 1.62, -2.121e-06, 9.924e-07, -2.14e-07, -2.162e-07, -9.947e-06, -2.687e-06
     - 1.62, 5.518e-05, 5.216e-05, 4.047e-05, 4.046e-05, 4.25e-05
     - 1.98, 0.0001017, 6.761e-05, 6.124e-05, 7.938e-05
     - 1.62, -5.768e-08, -1.952e-06, 4.597e-07, 4.601e-07, 3.901e-06
     - 1.62, -7.457e-08, -7.461e-08, -1.557e-05, -1.034e-05, -1.213e-05
     - 1.62, 1.299e-05, -8.715e-06, -8.721e-06, 5.429e-06
   * - ``q_delay``
     -
     - 1.552e-09, 1.499e-09, 1.551e-09, 2.296e-09, 2.331e-09, 2.28e-09, 1.2e-09, 1.257e-09, 1.205e-09
     - 1.096e-09, 1.056e-09, 1.427e-09, 1.461e-09, 1.422e-09, 8.902e-10, 9.326e-10, 8.929e-10
     - 9.583e-10, 9.319e-10, 9.586e-10, 1.352e-09, 1.372e-09, 1.345e-09, 7.377e-10, 7.667e-10, 7.402e-10
     - 1.548e-09, 1.49e-09, 2.094e-09, 2.14e-09, 2.082e-09, 1.232e-09, 1.295e-09, 1.237e-09
     - 1.192e-09, 1.155e-09, 1.547e-09, 1.578e-09, 1.541e-09, 9.895e-10, 1.029e-09, 9.924e-10
     - 1.446e-09, 1.394e-09, 2.152e-09, 2.188e-09, 2.136e-09, 1.092e-09, 1.15e-09, 1.097e-09
   * - ``t_trip``
     -
     - 4.5e-05
     - 4.5e-05
     - 4.5e-05
     - 4.5e-05
     - 4.5e-05
     - 4.5e-05
   * - ``trip_diff``
     -
     - 0.0001261
     - 0.0001257
     - 0.0001256
     - 0.000126
     - 0.0001258
     - 0.000126
   * - ``idd_amps``
     -
     - -2.857e-07
     - -3.864e-07
     - -4.804e-07
     - -3.117e-07
     - -3.019e-07
     - -3.021e-07
   * - ``kick_low``
     -
     - -0.1445
     - -0.1854
     - -0.1929
     - -0.1597
     - -0.171
     - -0.1534
   * - ``kick_high``
     -
     - 0.1255
     - 0.1562
     - 0.1567
     - 0.1369
     - 0.1521
     - 0.1271
   * - ``cmp_delay_ns``
     - at most 50 ns
     - 2.331
     - 1.461
     - 1.372
     - 2.14
     - 1.578
     - 2.188
   * - ``cmp_errors``
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``cmp_offset_mv``
     -
     - -0.1239
     - -0.1243
     - -0.1244
     - -0.124
     - -0.1242
     - -0.124
   * - ``cmp_idd_ua``
     -
     - 0.2857
     - 0.3864
     - 0.4804
     - 0.3117
     - 0.3019
     - 0.3021
   * - ``cmp_kickback_mv``
     -
     - 144.5
     - 185.4
     - 192.9
     - 159.7
     - 171
     - 153.4

``offset``
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_0c_1v62_low
     - ff_70c_1v62_low
     - ff_70c_1v98_high
     - ss_70c_1v62_high
     - sf_27c_1v62
     - fs_27c_1v62
   * - ``cmp_offset_mv``
     -
     - 0.03125
     - 0.03125
     - 0.03125
     - 0.03125
     - 0.03125
     - 0.03125
   * - ``cmp_offset_abs_mv``
     - at most 5.4 mV
     - 0.03125
     - 0.03125
     - 0.03125
     - 0.03125
     - 0.03125
     - 0.03125

``tap_driver``
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_0c_1v62_low
     - ff_70c_1v62_low
     - ff_70c_1v98_high
     - ss_70c_1v62_high
     - sf_27c_1v62
     - fs_27c_1v62
   * - ``high_error_v``
     -
     - 0.0004494
     - 0.0003117
     - 0.0002348
     - 0.0003209
     - 0.0003943
     - 0.0002643
   * - ``low_error_v``
     -
     - 0.0004881
     - 0.0003572
     - 0.000148
     - 0.0004164
     - 0.0002907
     - 0.0004141
   * - ``t_high``
     -
     - 3.503e-06
     - 3.503e-06
     - 3.504e-06
     - 3.504e-06
     - 3.504e-06
     - 3.503e-06
   * - ``t_low``
     -
     - 4.503e-06
     - 4.503e-06
     - 4.502e-06
     - 4.504e-06
     - 4.503e-06
     - 4.503e-06
   * - ``idd_amps``
     -
     - -1.69e-07
     - -2.581e-07
     - -3.527e-07
     - -1.831e-07
     - -1.715e-07
     - -2.063e-07
   * - ``drv_high_err_mv``
     - at most 1 mV
     - 0.4494
     - 0.3117
     - 0.2348
     - 0.3209
     - 0.3943
     - 0.2643
   * - ``drv_low_err_mv``
     - at most 1 mV
     - 0.4881
     - 0.3572
     - 0.148
     - 0.4164
     - 0.2907
     - 0.4141
   * - ``drv_settle_ns``
     -
     - 3.481
     - 3.12
     - 3.642
     - 3.989
     - 3.547
     - 3.371
   * - ``drv_idd_ua``
     -
     - 0.169
     - 0.2581
     - 0.3527
     - 0.1831
     - 0.1715
     - 0.2063

``bias``
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_0c_1v62_low
     - ff_70c_1v62_low
     - ff_70c_1v98_high
     - ss_70c_1v62_high
     - sf_27c_1v62
     - fs_27c_1v62
   * - ``ib1_amps``
     -
     - 9.897e-06
     - 1.003e-05
     - 1.018e-05
     - 9.944e-06
     - 9.916e-06
     - 1e-05
   * - ``ib2_amps``
     -
     - 9.897e-06
     - 1.003e-05
     - 1.018e-05
     - 9.944e-06
     - 9.916e-06
     - 1e-05
   * - ``vcm_v``
     -
     - 0.8
     - 0.8
     - 0.8
     - 0.8
     - 0.8
     - 0.8
   * - ``idd_amps``
     -
     - -2.97e-05
     - -3.005e-05
     - -3.043e-05
     - -2.982e-05
     - -2.974e-05
     - -2.997e-05
   * - ``vib1``
     -
     - 0.6392
     - 0.5651
     - 0.5663
     - 0.6114
     - 0.5738
     - 0.6364
   * - ``ib1_ua``
     - 9.5 to 10.5 uA
     - 9.897
     - 10.03
     - 10.18
     - 9.944
     - 9.916
     - 10
   * - ``ib2_ua``
     - 9.5 to 10.5 uA
     - 9.897
     - 10.03
     - 10.18
     - 9.944
     - 9.916
     - 10
   * - ``bias_idd_ua``
     -
     - 29.7
     - 30.05
     - 30.43
     - 29.82
     - 29.74
     - 29.97
   * - ``ib1_node_v``
     -
     - 0.6392
     - 0.5651
     - 0.5663
     - 0.6114
     - 0.5738
     - 0.6364

``capbank``
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_0c_1v62_low
     - ff_70c_1v62_low
     - ff_70c_1v98_high
     - ss_70c_1v62_high
     - sf_27c_1v62
     - fs_27c_1v62
   * - ``capbank_tau_ns``
     - at most 0.6 ns
     - 0.1494, 0.2263, 0.2442, 0.2627, 0.2875, 0.3999, 0.3977, 0.397, 0.3968
     - 0.0435, 0.06937, 0.08715, 0.1047, 0.1171, 0.1643, 0.1649, 0.1654, 0.1657
     - 0.02052, 0.03187, 0.0397, 0.04969, 0.05487, 0.07643, 0.07624, 0.07614, 0.07605
     - 0.1493, 0.2226, 0.2635, 0.2976, 0.3239, 0.4489, 0.445, 0.443, 0.4418
     - 0.05092, 0.07984, 0.09854, 0.1131, 0.1259, 0.1762, 0.1765, 0.1767, 0.1768
     - 0.1666, 0.2492, 0.2764, 0.2975, 0.3239, 0.4492, 0.4455, 0.4439, 0.443
   * - ``capbank_lsb_ff``
     -
     - 25.38
     - 25.39
     - 35.09
     - 35.08
     - 29.98
     - 29.97

``startup``
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_0c_1v62_low
     - ff_70c_1v62_low
     - ff_70c_1v98_high
     - ss_70c_1v62_high
     - sf_27c_1v62
     - fs_27c_1v62
   * - ``error``
     -
     - 0.006803, 0.006906, 0.006776, 0.006883, 0.006771, 0.006889
     - -0.006772, -0.006858, -0.006756, -0.006845, -0.006796, -0.006811
     - -0.00454, -0.004597, -0.004541, -0.00459, -0.004532, -0.004598
     - 0.01084, 0.01098, 0.01083, 0.01099
     - -0.004828, -0.004895, -0.004815, -0.004902, -0.004768, -0.004924
     - 0.01308, 0.01324, 0.0131, 0.01326, 0.01313, 0.01325
   * - ``cm_error_v``
     - at most 0.05 V
     - 0.006803, 0.006906, 0.006776, 0.006883, 0.006771, 0.006889
     - 0.006772, 0.006858, 0.006756, 0.006845, 0.006796, 0.006811
     - 0.00454, 0.004597, 0.004541, 0.00459, 0.004532, 0.004598
     - 0.01084, 0.01098, 0.01083, 0.01099
     - 0.004828, 0.004895, 0.004815, 0.004902, 0.004768, 0.004924
     - 0.01308, 0.01324, 0.0131, 0.01326, 0.01313, 0.01325
   * - ``diff``
     -
     - 0.1123, 0.03317, 0.1124, 0.03312, 0.163, -0.03774, 0.1631, -0.03764, -0.1568, -0.007025, -0.157, -0.006928
     - 0.03146, 0.009585, 0.1831, -0.02592, -0.2141, -0.1308
     - 0.01953, 0.004896, -0.08503, -0.1447, -0.000957, 0.05758
     - 0.01832, -0.03702, -0.1392, -0.1101, 0.07782, 0.1738
     - 0.02491, 0.003587, 0.02889, -0.2175, -0.1385, 0.312
     - 0.1045, -0.0788, 0.1047, -0.07889, 0.02541, -0.3315, 0.02543, -0.3316, -0.1289, 0.3174, -0.129, 0.3175
   * - ``diff_out_v``
     -
     - 0.1123, 0.03317, 0.1124, 0.03312, 0.163, -0.03774, 0.1631, -0.03764, -0.1568, -0.007025, -0.157, -0.006928
     - 0.03146, 0.009585, 0.1831, -0.02592, -0.2141, -0.1308
     - 0.01953, 0.004896, -0.08503, -0.1447, -0.000957, 0.05758
     - 0.01832, -0.03702, -0.1392, -0.1101, 0.07782, 0.1738
     - 0.02491, 0.003587, 0.02889, -0.2175, -0.1385, 0.312
     - 0.1045, -0.07881, 0.1047, -0.07889, 0.02541, -0.3315, 0.02543, -0.3316, -0.1289, 0.3174, -0.129, 0.3175

``resonator``
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_0c_1v62_low
     - ff_70c_1v62_low
     - ff_70c_1v98_high
     - ss_70c_1v62_high
     - sf_27c_1v62
     - fs_27c_1v62
   * - ``trim_code``
     -
     - 352
     - 389
     - 68
     - 46
     - 178
     - 178
   * - ``f0_at_trim_khz``
     -
     - 249.9
     - 250
     - 250.3
     - 249.9
     - 250.1
     - 249.8
   * - ``f0_code0_khz``
     -
     - 495.8
     - 522.8
     - 298.7
     - 282.7
     - 375.7
     - 375.1
   * - ``f0_code511_khz``
     -
     - 204.2
     - 215
     - 121.9
     - 115.5
     - 153.9
     - 153.8
   * - ``f0_khz``
     -
     - 249.3
     - 249
     - 249.5
     - 249.3
     - 250
     - 249.8
   * - ``q``
     - at least 200
     - 464.5
     - 334.7
     - 352.8
     - 927.7
     - 617.4
     - 453.3
   * - ``detune_pct``
     - at most 0.5 %
     - 0.2813
     - 0.3959
     - 0.1881
     - 0.2939
     - 0.0188
     - 0.0875

Trim range
----------

The resistor corners of the kit move poly and diffusion together, while the process variation
draws them apart (sigma 3.5% for res_high_po and 2.5% for res_generic_nd, about ±13% on their
ratio at 3 sigma), and the transresistance of the T-networks follows that ratio. A ``.param``
after the kit's library does not reach its sheet parameters, so ``make crossings`` writes copies
of the resonator into ``build/trim_range`` with the length of both bridges (XR2S and XRFBS) times
1.13 (diffusion high) and times 0.87 (diffusion low). The ``trim_range`` bench runs the trim search
at 27 °C and 1.8 V on each copy, at the corners of the specification and at every crossing. The
code must lie from 1 to 510, and the error of f0 at that code against 250 kHz from -0.2 to 0.2 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bridge length (times drawn)
     - Code
     - f0 (kHz)
     - Error (%)
     - f0 at code 0 (kHz)
     - f0 at code 511 (kHz)
   * - tt_27c_1v80
     - 1.13
     - 217
     - 249.941
     - -0.024
     - 403.0
     - 165.0
   * - tt_27c_1v80
     - 0.87
     - 135
     - 249.845
     - -0.062
     - 344.9
     - 141.4
   * - ss_0c_1v62
     - 1.13
     - 76
     - 250.223
     - +0.089
     - 304.3
     - 124.3
   * - ss_0c_1v62
     - 0.87
     - 12
     - 250.198
     - +0.079
     - 258.8
     - 105.8
   * - ff_70c_1v98
     - 1.13
     - 440
     - 250.140
     - +0.056
     - 559.0
     - 229.7
   * - ff_70c_1v98
     - 0.87
     - 332
     - 249.839
     - -0.064
     - 482.2
     - 198.4
   * - ss_0c_1v62_low
     - 1.13
     - 404
     - 249.872
     - -0.051
     - 532.5
     - 219.2
   * - ss_0c_1v62_low
     - 0.87
     - 294
     - 249.897
     - -0.041
     - 455.1
     - 187.6
   * - ff_70c_1v62_low
     - 1.13
     - 440
     - 250.140
     - +0.056
     - 559.0
     - 229.7
   * - ff_70c_1v62_low
     - 0.87
     - 332
     - 249.839
     - -0.064
     - 482.2
     - 198.4
   * - ff_70c_1v98_high
     - 1.13
     - 99
     - 249.755
     - -0.098
     - 320.1
     - 130.6
   * - ff_70c_1v98_high
     - 0.87
     - 35
     - 249.831
     - -0.068
     - 274.8
     - 112.2
   * - ss_70c_1v62_high
     - 1.13
     - 76
     - 250.223
     - +0.089
     - 304.3
     - 124.3
   * - ss_70c_1v62_high
     - 0.87
     - 12
     - 250.198
     - +0.079
     - 258.8
     - 105.8
   * - sf_27c_1v62
     - 1.13
     - 217
     - 250.046
     - +0.018
     - 403.2
     - 165.1
   * - sf_27c_1v62
     - 0.87
     - 135
     - 249.992
     - -0.003
     - 345.1
     - 141.4
   * - fs_27c_1v62
     - 1.13
     - 217
     - 249.793
     - -0.083
     - 402.6
     - 164.9
   * - fs_27c_1v62
     - 0.87
     - 134
     - 250.178
     - +0.071
     - 344.5
     - 141.3

Misses
------

Every figure meets its rows at every crossing, and every run completed.

