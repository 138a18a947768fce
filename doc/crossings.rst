Corner crossings
================

The blocks are run at corners beyond the three of the specification, in which process, supply,
temperature and passives move apart. These runs are not part of the sign-off. Every figure comes
from the schematic cells, with the DAC array and the resonator's passive core extracted from their
drawn layouts wherever a bench holds them, run on 2026-12-22 from commit ec8244378cd6 by
``make crossings``, which runs the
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
     - 349
     - 386
     - 66
     - 43
     - 176
     - 175
   * - ``gain_db``
     - at least 60 dB
     - 74.49, 75.97
     - 68.84, 70.47
     - 70.81, 72.25
     - 73.83, 75.19
     - 75.35, 76.76
     - 71.14, 72.61
   * - ``gbw_mhz``
     - at least 10 MHz
     - 40.63, 45.28
     - 32.98, 36.79
     - 34.68, 42.18
     - 31.54, 36.84
     - 40.28, 47.02
     - 35.44, 40.45
   * - ``pm_deg``
     - at least 60 deg
     - 58.73, 57.68 (miss)
     - 61.66, 60.98
     - 75.77, 73.47
     - 74.37, 73.5
     - 70.32, 68.96
     - 65.13, 63.91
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
     - 67.58
     - 69.25
     - 72.35
     - 74.33
     - 69.66
   * - ``cmfb_gain_db``
     -
     - 49.07, 52.26
     - 50.69, 54.98
     - 51.77, 54.87
     - 51.77, 54.52
     - 49.84, 53.13
     - 50.79, 53.51
   * - ``cmfb_ugf_mhz``
     -
     - 10.55, 11.16
     - 8.326, 8.873
     - 6.223, 6.545
     - 7.079, 7.465
     - 7.396, 7.781
     - 8.692, 9.216
   * - ``cmfb_pm_deg``
     - at least 45 deg
     - 49.38, 46.6
     - 56.06, 53.82
     - 67.93, 67.12
     - 63.74, 62.49
     - 63.23, 62.08
     - 56.11, 53.96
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
     - 0.006801, 0.006904, 0.00678, 0.006885, 0.006777, 0.006892
     - -0.006774, -0.00686, -0.006753, -0.006844, -0.006789, -0.006814
     - -0.00454, -0.004597, -0.004542, -0.00459, -0.004532, -0.004598
     - 0.01084, 0.01098, 0.01083, 0.01099
     - -0.004829, -0.004895, -0.004816, -0.004902, -0.004772, -0.004921
     - 0.01308, 0.01324, 0.0131, 0.01327, 0.01312, 0.01325
   * - ``cm_error_v``
     - at most 0.05 V
     - 0.006801, 0.006904, 0.00678, 0.006885, 0.006777, 0.006892
     - 0.006774, 0.00686, 0.006753, 0.006844, 0.006789, 0.006814
     - 0.00454, 0.004597, 0.004542, 0.00459, 0.004532, 0.004598
     - 0.01084, 0.01098, 0.01083, 0.01099
     - 0.004829, 0.004895, 0.004816, 0.004902, 0.004772, 0.004921
     - 0.01308, 0.01324, 0.0131, 0.01327, 0.01312, 0.01325
   * - ``diff``
     -
     - 0.1133, 0.03194, 0.1134, 0.03186, 0.1669, -0.04351, 0.167, -0.04344, -0.154, 0.000208, -0.1541, 0.0003429
     - 0.03134, 0.009412, 0.1838, -0.03079, -0.2097, -0.1097
     - 0.01946, 0.004859, -0.08615, -0.143, -0.00679, 0.06027
     - 0.01791, -0.03702, -0.1393, -0.1074, 0.08009, 0.1765
     - 0.02477, 0.003491, 0.02532, -0.2173, -0.1123, 0.3166
     - 0.1028, -0.0807, 0.1029, -0.08082, 0.01643, -0.3311, 0.0164, -0.3313, -0.09481, 0.3207, -0.09478, 0.3209
   * - ``diff_out_v``
     -
     - 0.1133, 0.03194, 0.1134, 0.03186, 0.1669, -0.04351, 0.167, -0.04344, -0.154, 0.000208, -0.1541, 0.0003429
     - 0.03134, 0.009412, 0.1838, -0.03079, -0.2097, -0.1097
     - 0.01946, 0.004859, -0.08615, -0.143, -0.00679, 0.06027
     - 0.01791, -0.03702, -0.1393, -0.1074, 0.08009, 0.1765
     - 0.02477, 0.003491, 0.02532, -0.2173, -0.1123, 0.3166
     - 0.1028, -0.0807, 0.1029, -0.08082, 0.01643, -0.3311, 0.0164, -0.3313, -0.09481, 0.3207, -0.09478, 0.3209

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
     - 349
     - 386
     - 66
     - 43
     - 176
     - 175
   * - ``f0_at_trim_khz``
     -
     - 250
     - 250.1
     - 250.2
     - 250.3
     - 249.8
     - 250
   * - ``f0_code0_khz``
     -
     - 492
     - 518.7
     - 296.8
     - 280.9
     - 373.1
     - 372.5
   * - ``f0_code511_khz``
     -
     - 203.6
     - 214.3
     - 121.6
     - 115.2
     - 153.4
     - 153.3
   * - ``f0_khz``
     -
     - 249.5
     - 249.2
     - 249.4
     - 249.7
     - 249.8
     - 250
   * - ``q``
     - at least 200
     - 455
     - 320.5
     - 335.3
     - 895.6
     - 605.4
     - 426.1
   * - ``detune_pct``
     - at most 0.5 %
     - 0.2104
     - 0.3328
     - 0.2538
     - 0.1279
     - 0.0839
     - 0.0197

Trim range
----------

The resistor corners of the kit move poly and diffusion together, while the process variation
draws them apart (sigma 3.5% for res_high_po and 2.5% for res_generic_nd, about ±13% on their
ratio at 3 sigma), and the transresistance of the T-networks follows that ratio. A ``.param``
after the kit's library does not reach its sheet parameters, so the ``trim_range`` bench copies
the passive core that it simulates (extracted, with the layout key) with the length of both
diffusion bridges times 1.13 (diffusion high) and times 0.87 (diffusion low), and runs the trim search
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
     - 214
     - 250.111
     - +0.044
     - 400.2
     - 164.6
   * - tt_27c_1v80
     - 0.87
     - 132
     - 250.110
     - +0.044
     - 342.5
     - 141.0
   * - ss_0c_1v62
     - 1.13
     - 74
     - 250.047
     - +0.019
     - 302.4
     - 124.0
   * - ss_0c_1v62
     - 0.87
     - 10
     - 250.005
     - +0.002
     - 257.2
     - 105.6
   * - ff_70c_1v98
     - 1.13
     - 438
     - 249.944
     - -0.022
     - 554.7
     - 229.0
   * - ff_70c_1v98
     - 0.87
     - 329
     - 249.964
     - -0.015
     - 478.4
     - 197.8
   * - ss_0c_1v62_low
     - 1.13
     - 401
     - 250.022
     - +0.009
     - 528.4
     - 218.5
   * - ss_0c_1v62_low
     - 0.87
     - 291
     - 250.012
     - +0.005
     - 451.6
     - 187.0
   * - ff_70c_1v62_low
     - 1.13
     - 438
     - 249.944
     - -0.022
     - 554.7
     - 229.0
   * - ff_70c_1v62_low
     - 0.87
     - 329
     - 249.964
     - -0.015
     - 478.4
     - 197.8
   * - ff_70c_1v98_high
     - 1.13
     - 96
     - 250.195
     - +0.078
     - 318.1
     - 130.3
   * - ff_70c_1v98_high
     - 0.87
     - 33
     - 249.680
     - -0.128
     - 273.1
     - 111.9
   * - ss_70c_1v62_high
     - 1.13
     - 74
     - 250.047
     - +0.019
     - 302.4
     - 124.0
   * - ss_70c_1v62_high
     - 0.87
     - 10
     - 250.005
     - +0.002
     - 257.2
     - 105.6
   * - sf_27c_1v62
     - 1.13
     - 214
     - 250.216
     - +0.086
     - 400.4
     - 164.6
   * - sf_27c_1v62
     - 0.87
     - 132
     - 250.246
     - +0.099
     - 342.7
     - 141.0
   * - fs_27c_1v62
     - 1.13
     - 214
     - 249.964
     - -0.015
     - 399.8
     - 164.5
   * - fs_27c_1v62
     - 0.87
     - 132
     - 249.943
     - -0.023
     - 342.2
     - 140.9

Misses
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Crossing
     - Worst value
   * - ``ota.pm_deg``
     - ota_phase_margin
     - at least 60 deg
     - ss_0c_1v62_low
     - 57.68

