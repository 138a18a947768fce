Corner crossings
================

The blocks are run at corners beyond the three of the specification, in which process, supply,
temperature and passives move apart. These runs are not part of the sign-off. Every figure comes
from the schematic cells, with the DAC array extracted from its drawn layout wherever a bench holds
it, run on 2026-12-22 from commit 87ab820f0a1a with uncommitted changes by ``make crossings``, which runs the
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
     - 69
     - 46
     - 178
     - 178
   * - ``gain_db``
     - at least 60 dB
     - 73.35, 74.86
     - 68.71, 70.33
     - 70.78, 72.22
     - 73.04, 74.43
     - 74.02, 75.5
     - 70.8, 72.27
   * - ``gbw_mhz``
     - at least 10 MHz
     - 42.06, 47.16
     - 34.73, 38.88
     - 38.64, 49.15
     - 34.09, 40.06
     - 43.05, 51.04
     - 37.55, 43.25
   * - ``pm_deg``
     - at least 60 deg
     - 64.89, 64.24
     - 67.09, 66.82
     - 81.99, 78.58
     - 80.66, 80.02
     - 76.62, 75.46
     - 71.53, 70.67
   * - ``ota1_tail_v``
     -
     - 0.3181
     - 0.3985
     - 0.3996
     - 0.3667
     - 0.3763
     - 0.3338
   * - ``ota1_pair_vds_v``
     -
     - 0.1996
     - 0.2352
     - 0.3332
     - 0.2753
     - 0.2365
     - 0.2612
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
     - 72.48
     - 67.62
     - 69.43
     - 71.71
     - 73.1
     - 69.5
   * - ``cmfb_gain_db``
     -
     - 51.05, 55.83
     - 52.09, 57.71
     - 53.69, 58.09
     - 53.22, 57.06
     - 51.53, 55.95
     - 53, 57.32
   * - ``cmfb_ugf_mhz``
     -
     - 8.61, 9.101
     - 6.965, 7.401
     - 5.238, 5.481
     - 5.84, 6.123
     - 6.258, 6.553
     - 7.057, 7.459
   * - ``cmfb_pm_deg``
     - at least 45 deg
     - 44.85, 42.06 (miss)
     - 50.47, 48.16
     - 62.29, 61.35
     - 57.89, 56.56
     - 56.65, 55.42
     - 52.04, 49.94
   * - ``ota2_tail_v``
     -
     - 0.2983
     - 0.3765
     - 0.3778
     - 0.3467
     - 0.3543
     - 0.3155
   * - ``ota2_pair_vds_v``
     -
     - 0.2004
     - 0.2361
     - 0.3339
     - 0.2764
     - 0.2375
     - 0.2621
   * - ``ota2_swing_v``
     -
     - 0.5105
     - 0.4847
     - 0.6782
     - 0.7144
     - 0.6003
     - 0.6003
   * - ``ota2_gain_at_swing_db``
     -
     - 74.25
     - 69.56
     - 71.25
     - 73.37
     - 74.82
     - 71.31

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
     - -0.003933, -0.003994, -0.003935, -0.00396, -0.003939, -0.003953
     - -0.01237, -0.01249, -0.0124, -0.01253, -0.01244, -0.0125
     - -0.01227, -0.01239, -0.01226, -0.0124
     - -0.005307, -0.005368, -0.005318, -0.00536, -0.005313, -0.005363
     - -0.01274, -0.01288, -0.01273, -0.01289, -0.01268, -0.01291
     - 0.001949, 0.001946, 0.001929, 0.001917, 0.00197, 0.001906
   * - ``cm_error_v``
     - at most 0.05 V
     - 0.003933, 0.003994, 0.003935, 0.00396, 0.003939, 0.003953
     - 0.01237, 0.01249, 0.0124, 0.01253, 0.01244, 0.0125
     - 0.01227, 0.01239, 0.01226, 0.0124
     - 0.005307, 0.005368, 0.005318, 0.00536, 0.005313, 0.005363
     - 0.01274, 0.01288, 0.01273, 0.01289, 0.01268, 0.01291
     - 0.001949, 0.001946, 0.001929, 0.001917, 0.00197, 0.001906
   * - ``diff``
     -
     - 0.1029, 0.02018, 0.02016, 0.1685, -0.0533, -0.05329, -0.1437, 0.003719, 0.003748
     - 0.03105, 0.01007, 0.1829, -0.02599, -0.2159, -0.1314
     - 0.01946, 0.004811, -0.0864, -0.1453, -0.001746, 0.05393
     - 0.01863, -0.0259, -0.132, -0.1166, 0.07837, 0.1636
     - 0.02476, 0.004501, 0.02923, -0.2174, -0.1398, 0.3153
     - 0.08824, -0.06457, 0.0883, -0.0646, 0.02381, -0.3111, 0.02383, -0.1287, 0.3015, 0.3016
   * - ``diff_out_v``
     -
     - 0.1029, 0.02018, 0.02016, 0.1685, -0.0533, -0.05329, -0.1437, 0.003719, 0.003748
     - 0.03105, 0.01007, 0.1829, -0.02599, -0.2159, -0.1314
     - 0.01946, 0.004811, -0.0864, -0.1453, -0.001746, 0.05393
     - 0.01863, -0.0259, -0.132, -0.1166, 0.07837, 0.1636
     - 0.02476, 0.004501, 0.02923, -0.2174, -0.1399, 0.3153
     - 0.08824, -0.06457, 0.0883, -0.0646, 0.02381, -0.3111, 0.02383, -0.1287, 0.3015, 0.3016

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
     - 69
     - 46
     - 178
     - 178
   * - ``f0_at_trim_khz``
     -
     - 249.8
     - 250
     - 249.7
     - 249.8
     - 250.1
     - 249.8
   * - ``f0_code0_khz``
     -
     - 495.7
     - 522.9
     - 298.7
     - 282.6
     - 375.7
     - 375.1
   * - ``f0_code511_khz``
     -
     - 204.2
     - 215
     - 121.9
     - 115.5
     - 153.9
     - 153.7
   * - ``f0_khz``
     -
     - 249.2
     - 249.1
     - 248.9
     - 249.2
     - 250
     - 249.8
   * - ``q``
     -
     - 412.3
     - 539.4
     - -467.8
     - -267.8
     - 1473
     - 1348
   * - ``q_abs``
     - at least 200
     - 412.3
     - 539.4
     - 467.8
     - 267.8
     - 1473
     - 1348
   * - ``detune_pct``
     - at most 0.5 %
     - 0.3052
     - 0.3787
     - 0.4213
     - 0.3032
     - 0.0168
     - 0.0957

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
     - 249.933
     - -0.027
     - 402.9
     - 165.0
   * - tt_27c_1v80
     - 0.87
     - 135
     - 249.836
     - -0.066
     - 344.8
     - 141.4
   * - ss_0c_1v62
     - 1.13
     - 76
     - 250.172
     - +0.069
     - 304.2
     - 124.3
   * - ss_0c_1v62
     - 0.87
     - 12
     - 250.135
     - +0.054
     - 258.7
     - 105.8
   * - ff_70c_1v98
     - 1.13
     - 441
     - 249.858
     - -0.057
     - 559.1
     - 229.8
   * - ff_70c_1v98
     - 0.87
     - 332
     - 249.862
     - -0.055
     - 482.2
     - 198.4
   * - ss_0c_1v62_low
     - 1.13
     - 404
     - 249.845
     - -0.062
     - 532.4
     - 219.2
   * - ss_0c_1v62_low
     - 0.87
     - 294
     - 249.873
     - -0.051
     - 455.0
     - 187.6
   * - ff_70c_1v62_low
     - 1.13
     - 441
     - 249.858
     - -0.057
     - 559.1
     - 229.8
   * - ff_70c_1v62_low
     - 0.87
     - 332
     - 249.862
     - -0.055
     - 482.2
     - 198.4
   * - ff_70c_1v98_high
     - 1.13
     - 99
     - 249.785
     - -0.086
     - 320.2
     - 130.6
   * - ff_70c_1v98_high
     - 0.87
     - 35
     - 249.845
     - -0.062
     - 274.8
     - 112.2
   * - ss_70c_1v62_high
     - 1.13
     - 76
     - 250.172
     - +0.069
     - 304.2
     - 124.3
   * - ss_70c_1v62_high
     - 0.87
     - 12
     - 250.135
     - +0.054
     - 258.7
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
     - 249.977
     - -0.009
     - 345.1
     - 141.4
   * - fs_27c_1v62
     - 1.13
     - 216
     - 250.209
     - +0.084
     - 402.6
     - 164.9
   * - fs_27c_1v62
     - 0.87
     - 134
     - 250.153
     - +0.061
     - 344.5
     - 141.3

Misses
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Crossing
     - Worst value
   * - ``ota.cmfb_pm_deg``
     - cmfb_phase_margin
     - at least 45 deg
     - ss_0c_1v62_low
     - 42.06

