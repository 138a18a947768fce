Corner crossings
================

The blocks are run at corners beyond the three of the specification, in which process, supply,
temperature and passives move apart. These runs are not part of the sign-off. Every figure comes
from the schematic cells, with the DAC array extracted from its drawn layout wherever a bench holds
it, run on 2026-12-21 from commit 78921b44a432 by ``make crossings``, which runs the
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
     - 249
     - 233
     - 29
     - 39
     - 117
     - 117
   * - ``gain_db``
     - at least 60 dB
     - 71.77, 78.53
     - 66.14, 73.34
     - 67.94, 74.07
     - 70.82, 76.81
     - 72.02, 78.09
     - 68.58, 75.12
   * - ``gbw_mhz``
     - at least 10 MHz
     - 49.55, 57.04
     - 42.55, 49.46
     - 42.69, 52.53
     - 39.48, 46.91
     - 48.12, 56.92
     - 44.15, 52.14
   * - ``pm_deg``
     - at least 60 deg
     - 76.65, 78.76
     - 75.28, 77.23
     - 92.02, 95.71
     - 89.65, 93.3
     - 87.53, 91.15
     - 81.16, 83.69
   * - ``ota1_tail_v``
     -
     - 0.252
     - 0.3332
     - 0.3373
     - 0.2922
     - 0.317
     - 0.265
   * - ``ota1_pair_vds_v``
     -
     - 0.2027
     - 0.2385
     - 0.3359
     - 0.2797
     - 0.2398
     - 0.2649
   * - ``ota1_swing_v``
     -
     - 0.4972
     - 0.5323
     - 0.7107
     - 0.6884
     - 0.6001
     - 0.6001
   * - ``ota1_gain_at_swing_db``
     -
     - 71.33
     - 65.46
     - 67.19
     - 70.02
     - 71.48
     - 67.87
   * - ``cmfb_gain_db``
     -
     - 50.65, 56.14
     - 55.33, 65.63
     - 57.27, 64.81
     - 53.33, 57.72
     - 52.7, 58.92
     - 53.39, 55.96
   * - ``cmfb_ugf_mhz``
     -
     - 11.51, 12.52
     - 9.417, 10.35
     - 6.723, 7.203
     - 7.446, 7.986
     - 8.466, 9.101
     - 8.905, 9.673
   * - ``cmfb_pm_deg``
     - at least 45 deg
     - 74.07, 73.03
     - 75.76, 74.98
     - 82.18, 82.35
     - 80.22, 80.11
     - 78.89, 78.77
     - 77.63, 77.16
   * - ``ota2_tail_v``
     -
     - 0.2241
     - 0.3058
     - 0.3125
     - 0.2652
     - 0.2875
     - 0.2422
   * - ``ota2_pair_vds_v``
     -
     - 0.2037
     - 0.2395
     - 0.3367
     - 0.2809
     - 0.241
     - 0.2658
   * - ``ota2_swing_v``
     -
     - 0.4972
     - 0.5323
     - 0.7107
     - 0.6884
     - 0.6001
     - 0.6001
   * - ``ota2_gain_at_swing_db``
     -
     - 78.22
     - 72.8
     - 73.51
     - 75.93
     - 77.61
     - 74.46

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
     - 0.2169, 0.3233, 0.3456, 0.369, 0.4009, 0.4346, 0.4315, 0.4299
     - 0.06325, 0.09916, 0.1234, 0.1471, 0.1634, 0.1793
     - 0.02951, 0.04519, 0.05589, 0.06956, 0.07636, 0.08315, 0.08273, 0.08243
     - 0.2145, 0.3156, 0.3709, 0.4167, 0.4509, 0.4871, 0.4822, 0.4793
     - 0.07367, 0.1137, 0.1392, 0.1587, 0.1756, 0.1921, 0.1918, 0.1915
     - 0.2405, 0.3544, 0.3901, 0.4172, 0.4511, 0.4874, 0.4829, 0.4803
   * - ``capbank_lsb_ff``
     -
     - 37.76
     - 37.78
     - 51.3
     - 51.3
     - 44.2
     - 44.2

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
     - 0.009152, 0.009343, 0.009153, 0.009418, 0.009149
     - 0.01143, 0.01168, 0.01142
     - 0.01727, 0.01761, 0.01713, 0.0176, 0.01714
     - 0.01116, 0.01146, 0.01115, 0.01149, 0.01148
     - 0.006499, 0.006646, 0.006488, 0.006641, 0.006514, 0.006638
     - 0.02145, 0.02191, 0.02148, 0.02211, 0.0215
   * - ``cm_error_v``
     - at most 0.05 V
     - 0.009152, 0.009343, 0.009153, 0.009418, 0.009149
     - 0.01143, 0.01168, 0.01142
     - 0.01727, 0.01761, 0.01713, 0.0176, 0.01714
     - 0.01116, 0.01146, 0.01115, 0.01149, 0.01148
     - 0.006499, 0.006646, 0.006488, 0.006641, 0.006514, 0.006638
     - 0.02145, 0.02191, 0.02148, 0.02211, 0.0215
   * - ``diff``
     -
     - 0.1059, 0.04267, 0.106, 0.04274, 0.1309, -0.008544, 0.1308, -0.008384, -0.1379, -0.06308, -0.138, -0.06322
     - 0.03345, 0.006077, 0.193, -0.1146, -0.1756, 0.1068
     - 0.01951, 0.004612, -0.1024, -0.1314, -0.003736, 0.1252
     - 0.02108, -0.03743, 0.02109, -0.1337, -0.1274, 0.07098, 0.1439
     - 0.02528, 0.001874, 0.02739, -0.2188, -0.1327, 0.3138
     - 0.1177, -0.08999, 0.1178, -0.0902, 0.02643, -0.3485, 0.02635, -0.3487, -0.1284, 0.3344, -0.1283, 0.3346
   * - ``diff_out_v``
     -
     - 0.1059, 0.04267, 0.106, 0.04274, 0.1309, -0.008544, 0.1308, -0.008384, -0.1379, -0.06308, -0.138, -0.06322
     - 0.03345, 0.006077, 0.193, -0.1146, -0.1756, 0.1068
     - 0.01951, 0.004612, -0.1024, -0.1314, -0.003736, 0.1252
     - 0.02108, -0.03743, 0.02109, -0.1337, -0.1274, 0.07098, 0.1439
     - 0.02528, 0.001874, 0.02739, -0.2188, -0.1327, 0.3138
     - 0.1177, -0.08999, 0.1178, -0.0902, 0.02643, -0.3485, 0.02635, -0.3487, -0.1284, 0.3344, -0.1283, 0.3346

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
     - 249
     - 233
     - 29
     - 39
     - 117
     - 117
   * - ``f0_at_trim_khz``
     -
     - 249.9
     - 249.9
     - 250.2
     - 249.9
     - 249.8
     - 249.7
   * - ``f0_code0_khz``
     -
     - 483.5
     - 468.5
     - 278.2
     - 287.1
     - 360.1
     - 360
   * - ``f0_code255_khz``
     -
     - 247
     - 239.3
     - 141.7
     - 146.3
     - 183.7
     - 183.6
   * - ``f0_khz``
     -
     - 253.2
     - 243.9
     - 244.2
     - 243.9
     - 249.8
     - 249.7
   * - ``q``
     -
     - 250.6
     - 413.5
     - -2404
     - -2546
     - 580.1
     - 434.3
   * - ``q_abs``
     - at least 200
     - 250.6
     - 413.5
     - 2404
     - 2546
     - 580.1
     - 434.3
   * - ``detune_pct``
     - at most 0.5 %
     - 1.274 (miss)
     - 2.436 (miss)
     - 2.316 (miss)
     - 2.442 (miss)
     - 0.0829
     - 0.1228

Misses
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Crossing
     - Worst value
   * - ``resonator.detune_pct``
     - resonator_detuning
     - at most 0.5 %
     - ss_0c_1v62_low
     - 1.274
   * - ``resonator.detune_pct``
     - resonator_detuning
     - at most 0.5 %
     - ff_70c_1v62_low
     - 2.436
   * - ``resonator.detune_pct``
     - resonator_detuning
     - at most 0.5 %
     - ff_70c_1v98_high
     - 2.316
   * - ``resonator.detune_pct``
     - resonator_detuning
     - at most 0.5 %
     - ss_70c_1v62_high
     - 2.442

