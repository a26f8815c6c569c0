Crossings
=========

Written by tools/crossings.py (``make crossings``) from ``signoff sim benches/crossings.toml --samples 0`` on commit 4afb6b3 with uncommitted changes to its inputs.
Every bench runs on the extracted core with the other blocks from their schematics, except
headroom, a design bench with device probes, which runs with ``--schematic``. A figure
marked (missed) is outside its locked row. Corners: sf and fs at 1.2 V and 27 C and at
1.08 V and 125 C; ff with bcs passives at 1.08 V and 125 C; ss with wcs passives at 1.32 V
and -40 C; ss devices with bcs passives and ff devices with wcs passives at 1.08 V and 125 C;
every process at 1.32 V and 125 C with wcs and with bcs passives, except ff with bcs passives,
which is the specification's ff_hot corner. Power is recorded and not marked, because the
specification states it at tt alone.

op
--

.. list-table::
   :header-rows: 1

   * - crossing
     - error_mv
     - power_mw
     - ref_ua
     - m2_ua
   * - sf_typical
     - 1.023
     - 1.192
     - 10.13
     - 694.6
   * - fs_typical
     - 1.085
     - 1.15
     - 9.942
     - 663.3
   * - sf_hot_low
     - 1.806
     - 1.588
     - 13.58
     - 1121
   * - fs_hot_low
     - 1.852
     - 1.541
     - 13.34
     - 1084
   * - ff_hot_low
     - 2.117
     - 1.91
     - 16.06
     - 1381
   * - ss_cold_high
     - 0.4269
     - 0.7719
     - 7.012
     - 334.9
   * - ss_bcs_hot_low
     - 2.221
     - 1.767
     - 15.06
     - 1266
   * - ff_wcs_hot_low
     - 1.554
     - 1.412
     - 12.23
     - 980.4
   * - tt_wcs_hot_high
     - 1.269
     - 1.84
     - 13
     - 1055
   * - tt_bcs_hot_high
     - 1.728
     - 2.499
     - 17.11
     - 1488
   * - ss_wcs_hot_high
     - 1.226
     - 1.779
     - 12.66
     - 1014
   * - ss_bcs_hot_high
     - 1.682
     - 2.426
     - 16.71
     - 1439
   * - ff_wcs_hot_high
     - 1.281
     - 1.903
     - 13.35
     - 1097
   * - sf_wcs_hot_high
     - 1.14
     - 1.865
     - 13.11
     - 1072
   * - sf_bcs_hot_high
     - 1.635
     - 2.534
     - 17.28
     - 1512
   * - fs_wcs_hot_high
     - 1.352
     - 1.815
     - 12.89
     - 1038
   * - fs_bcs_hot_high
     - 1.789
     - 2.465
     - 16.95
     - 1465

loop, VSS at VSSQ
-----------------

.. list-table::
   :header-rows: 1

   * - crossing
     - dc_gain_db
     - phase_margin_deg
     - ugf_mhz
     - gain_margin_db
   * - sf_typical
     - 56.11
     - 65.41
     - 32.09
     - 20.21
   * - fs_typical
     - 57.45
     - 64.3
     - 31.79
     - 20.08
   * - sf_hot_low
     - 51.49
     - 66.85
     - 31.24
     - 21.45
   * - fs_hot_low
     - 54.19
     - 65.6
     - 31
     - 20.94
   * - ff_hot_low
     - 52.32
     - 63.28
     - 36.54
     - 19.45
   * - ss_cold_high
     - 56.97
     - 64.77
     - 27.42
     - 20.79
   * - ss_bcs_hot_low
     - 52.47
     - 63.83
     - 34.82
     - 19.23
   * - ff_wcs_hot_low
     - 53.41
     - 68.14
     - 28.11
     - 22.55
   * - tt_wcs_hot_high
     - 54.78
     - 68.57
     - 29.43
     - 22.15
   * - tt_bcs_hot_high
     - 53.78
     - 63.98
     - 38.3
     - 19.44
   * - ss_wcs_hot_high
     - 54.91
     - 68.39
     - 28.96
     - 22.3
   * - ss_bcs_hot_high
     - 53.91
     - 64.66
     - 37.86
     - 19.58
   * - ff_wcs_hot_high
     - 54.56
     - 68.83
     - 29.87
     - 21.99
   * - sf_wcs_hot_high
     - 53.67
     - 69.13
     - 29.47
     - 22.33
   * - sf_bcs_hot_high
     - 51.96
     - 64.07
     - 38.07
     - 19.75
   * - fs_wcs_hot_high
     - 55.46
     - 68.17
     - 29.28
     - 22.05
   * - fs_bcs_hot_high
     - 54.88
     - 63.94
     - 38.25
     - 19.27

loop, VSS held -50 mV from VSSQ
-------------------------------

.. list-table::
   :header-rows: 1

   * - crossing
     - dc_gain_db
     - phase_margin_deg
     - ugf_mhz
     - gain_margin_db
   * - sf_typical
     - 57.18
     - 65.36
     - 32.65
     - 20.09
   * - fs_typical
     - 58.16
     - 64.32
     - 32.28
     - 19.99
   * - sf_hot_low
     - 53.59
     - 66.57
     - 32.01
     - 21.18
   * - fs_hot_low
     - 54.99
     - 65.81
     - 31.37
     - 20.98
   * - ff_hot_low
     - 53.81
     - 63.08
     - 37.1
     - 19.44
   * - ss_cold_high
     - 57.76
     - 64.84
     - 27.93
     - 20.67
   * - ss_bcs_hot_low
     - 54.28
     - 63.66
     - 35.57
     - 19.06
   * - ff_wcs_hot_low
     - 53.84
     - 68.74
     - 28.23
     - 22.79
   * - tt_wcs_hot_high
     - 55.81
     - 68.55
     - 29.81
     - 22.04
   * - tt_bcs_hot_high
     - 55.38
     - 63.92
     - 38.96
     - 19.3
   * - ss_wcs_hot_high
     - 56.07
     - 68.31
     - 29.4
     - 22.15
   * - ss_bcs_hot_high
     - 55.59
     - 64.59
     - 38.57
     - 19.42
   * - ff_wcs_hot_high
     - 55.14
     - 69.12
     - 30.06
     - 22.06
   * - sf_wcs_hot_high
     - 55.21
     - 68.94
     - 30
     - 22.11
   * - sf_bcs_hot_high
     - 54.3
     - 63.95
     - 39.05
     - 19.45
   * - fs_wcs_hot_high
     - 56.04
     - 68.36
     - 29.53
     - 22.06
   * - fs_bcs_hot_high
     - 56.04
     - 63.89
     - 38.76
     - 19.21

loop, VSS held +50 mV from VSSQ
-------------------------------

.. list-table::
   :header-rows: 1

   * - crossing
     - dc_gain_db
     - phase_margin_deg
     - ugf_mhz
     - gain_margin_db
   * - sf_typical
     - 54.68
     - 65.52
     - 31.45
     - 20.39
   * - fs_typical
     - 56.53
     - 64.28
     - 31.26
     - 20.2
   * - sf_hot_low
     - 47.81
     - 67.73
     - 29.98
     - 22.2
   * - fs_hot_low
     - 52.59
     - 65.67
     - 30.45
     - 21.15
   * - ff_hot_low
     - 49.58
     - 63.21
     - 35.58
     - 19.82
   * - ss_cold_high
     - 56.04
     - 64.68
     - 26.87
     - 20.93
   * - ss_bcs_hot_low
     - 49.49
     - 64.33
     - 33.75
     - 19.58
   * - ff_wcs_hot_low
     - 51.61
     - 68.27
     - 27.59
     - 22.86
   * - tt_wcs_hot_high
     - 53.05
     - 68.85
     - 28.91
     - 22.46
   * - tt_bcs_hot_high
     - 51.24
     - 63.93
     - 37.36
     - 19.79
   * - ss_wcs_hot_high
     - 53.14
     - 68.65
     - 28.39
     - 22.61
   * - ss_bcs_hot_high
     - 51.26
     - 64.71
     - 36.84
     - 19.95
   * - ff_wcs_hot_high
     - 52.85
     - 69.1
     - 29.41
     - 22.3
   * - sf_wcs_hot_high
     - 51.13
     - 69.71
     - 28.65
     - 22.88
   * - sf_bcs_hot_high
     - 48.02
     - 64.26
     - 36.36
     - 20.55
   * - fs_wcs_hot_high
     - 54.12
     - 68.31
     - 28.9
     - 22.28
   * - fs_bcs_hot_high
     - 52.99
     - 63.79
     - 37.59
     - 19.5

gnd_ac, VSS at VSSQ
-------------------

.. list-table::
   :header-rows: 1

   * - crossing
     - rejection_1mhz_db
     - rejection_10mhz_db
   * - sf_typical
     - 47.4
     - 25.22
   * - fs_typical
     - 47.96
     - 25.11
   * - sf_hot_low
     - 48.08
     - 24.79
   * - fs_hot_low
     - 48.64
     - 24.67
   * - ff_hot_low
     - 48.89
     - 26.19
   * - ss_cold_high
     - 46.63
     - 24.33
   * - ss_bcs_hot_low
     - 49.18
     - 26.67
   * - ff_wcs_hot_low
     - 46.99
     - 23.34
   * - tt_wcs_hot_high
     - 46.09
     - 23.82
   * - tt_bcs_hot_high
     - 47.78
     - 26.34
   * - ss_wcs_hot_high
     - 46.24
     - 23.94
   * - ss_bcs_hot_high
     - 48.05
     - 26.5
   * - ff_wcs_hot_high
     - 45.84
     - 23.72
   * - sf_wcs_hot_high
     - 44.52
     - 23.68
   * - sf_bcs_hot_high
     - 46.46
     - 25.88
   * - fs_wcs_hot_high
     - 46.89
     - 23.81
   * - fs_bcs_hot_high
     - 48.34
     - 26.48

gnd_ac, VSS held -50 mV from VSSQ
---------------------------------

.. list-table::
   :header-rows: 1

   * - crossing
     - rejection_1mhz_db
     - rejection_10mhz_db
   * - sf_typical
     - 48.22
     - 25.54
   * - fs_typical
     - 48.64
     - 25.36
   * - sf_hot_low
     - 49.05
     - 25.18
   * - fs_hot_low
     - 49.26
     - 24.78
   * - ff_hot_low
     - 49.67
     - 26.49
   * - ss_cold_high
     - 47.32
     - 24.57
   * - ss_bcs_hot_low
     - 50.71
     - 26.82
   * - ff_wcs_hot_low
     - 49.9
     - 23.21
   * - tt_wcs_hot_high
     - 47.92
     - 24.13
   * - tt_bcs_hot_high
     - 48.95
     - 26.88
   * - ss_wcs_hot_high
     - 47.69
     - 24.27
   * - ss_bcs_hot_high
     - 49.08
     - 27.02
   * - ff_wcs_hot_high
     - 49.72
     - 23.94
   * - sf_wcs_hot_high
     - 46.71
     - 24.17
   * - sf_bcs_hot_high
     - 48.12
     - 26.71
   * - fs_wcs_hot_high
     - 49.21
     - 23.98
   * - fs_bcs_hot_high
     - 49.4
     - 26.91

gnd_ac, VSS held +50 mV from VSSQ
---------------------------------

.. list-table::
   :header-rows: 1

   * - crossing
     - rejection_1mhz_db
     - rejection_10mhz_db
   * - sf_typical
     - 46.28
     - 24.8
   * - fs_typical
     - 47.08
     - 24.8
   * - sf_hot_low
     - 45.28
     - 24.08
   * - fs_hot_low
     - 47.38
     - 24.29
   * - ff_hot_low
     - 46.64
     - 25.45
   * - ss_cold_high
     - 45.79
     - 24.06
   * - ss_bcs_hot_low
     - 43.5
     - 26.76
   * - ff_wcs_hot_low
     - 44.47
     - 22.86
   * - tt_wcs_hot_high
     - 43.39
     - 23.23
   * - tt_bcs_hot_high
     - 45.63
     - 25.33
   * - ss_wcs_hot_high
     - 43.86
     - 23.38
   * - ss_bcs_hot_high
     - 46.31
     - 25.58
   * - ff_wcs_hot_high
     - 42.34
     - 23.02
   * - sf_wcs_hot_high
     - 40.53
     - 22.64
   * - sf_bcs_hot_high
     - 43.15
     - 24.09
   * - fs_wcs_hot_high
     - 44.47
     - 23.37
   * - fs_bcs_hot_high
     - 46.48
     - 25.7

gnd_step
--------

.. list-table::
   :header-rows: 1

   * - crossing
     - peak_mv
     - x_peak_mv
     - ncas_peak_mv
   * - sf_typical
     - 10.37
     - 17.74
     - 15.35
   * - fs_typical
     - 10.38
     - 17.91
     - 15.75
   * - sf_hot_low
     - 11.35
     - 18.8
     - 16.2
   * - fs_hot_low
     - 11.44
     - 18.95
     - 16.7
   * - ff_hot_low
     - 11.8
     - 19.74
     - 17.57
   * - ss_cold_high
     - 8.815
     - 16.11
     - 14.11
   * - ss_bcs_hot_low
     - 11.42
     - 19.19
     - 16.87
   * - ff_wcs_hot_low
     - 11.86
     - 18.74
     - 16.11
   * - tt_wcs_hot_high
     - 11.42
     - 18.29
     - 15.49
   * - tt_bcs_hot_high
     - 11.76
     - 19.47
     - 16.95
   * - ss_wcs_hot_high
     - 11.14
     - 17.92
     - 15.05
   * - ss_bcs_hot_high
     - 11.5
     - 19.19
     - 16.5
   * - ff_wcs_hot_high
     - 11.92
     - 18.61
     - 15.83
   * - sf_wcs_hot_high
     - 11.5
     - 18.2
     - 15.22
   * - sf_bcs_hot_high
     - 11.89
     - 19.48
     - 16.67
   * - fs_wcs_hot_high
     - 11.54
     - 18.39
     - 15.7
   * - fs_bcs_hot_high
     - 11.78
     - 19.54
     - 17.15

startup
-------

.. list-table::
   :header-rows: 1

   * - crossing
     - settle_us
   * - sf_typical
     - 6.948
   * - fs_typical
     - 6.642
   * - sf_hot_low
     - 8.41
   * - fs_hot_low
     - 8.741
   * - ff_hot_low
     - 6.91
   * - ss_cold_high
     - 7.301
   * - ss_bcs_hot_low
     - 8.56
   * - ff_wcs_hot_low
     - 7.095
   * - tt_wcs_hot_high
     - 7.452
   * - tt_bcs_hot_high
     - 7.267
   * - ss_wcs_hot_high
     - 7.487
   * - ss_bcs_hot_high
     - 7.31
   * - ff_wcs_hot_high
     - 6.475
   * - sf_wcs_hot_high
     - 7.365
   * - sf_bcs_hot_high
     - 7.19
   * - fs_wcs_hot_high
     - 7.592
   * - fs_bcs_hot_high
     - 7.402

headroom at sf_typical, in mV
-----------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 228.8
     - 180.5
     - 132.4
   * - margin_po2
     - 228.8
     - 180.5
     - 132.4
   * - margin_po3
     - 228.8
     - 180.5
     - 132.4
   * - margin_po4
     - 228.8
     - 180.5
     - 132.4
   * - margin_pd1
     - 229.2
     - 180.6
     - 132
   * - margin_pd2
     - 229.2
     - 180.6
     - 132
   * - margin_pd3
     - 229.2
     - 180.6
     - 132
   * - margin_pd4
     - 229.2
     - 180.6
     - 132
   * - margin_mnd
     - 144.5
     - 96.59
     - 48.43
   * - margin_mno
     - 144.5
     - 96.58
     - 48.4
   * - margin_mcd
     - 92.32
     - 138.4
     - 184.7
   * - margin_mco
     - 92.38
     - 138.2
     - 184.1
   * - margin_msd
     - 203.6
     - 205.2
     - 207
   * - margin_mso
     - 343.5
     - 341.9
     - 340.2
   * - margin_mt
     - 221.7
     - 223.4
     - 225.2
   * - margin_least
     - 92.32
     - 96.58
     - 48.4
   * - diode_sum
     - 236.8
     - 235
     - 233.1
   * - output_sum
     - 236.9
     - 234.8
     - 232.5
   * - margin_m2
     - 59.64
     - 56.34
     - 52.85
   * - margin_m2c
     - 270.1
     - 224
     - 178.2
   * - g
     - 479.4
     - 477.3
     - 475.1
   * - x
     - 223.6
     - 226.1
     - 228.3
   * - d
     - 479.4
     - 477.6
     - 475.8
   * - xd
     - 223.6
     - 226.1
     - 228.4
   * - tail
     - 827
     - 826
     - 825
   * - ncas
     - 518.9
     - 512.6
     - 506
   * - dg
     - 339.6
     - 340.7
     - 341.9

headroom at fs_typical, in mV
-----------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 324.6
     - 276.2
     - 228
   * - margin_po2
     - 324.6
     - 276.2
     - 228
   * - margin_po3
     - 324.6
     - 276.2
     - 228
   * - margin_po4
     - 324.6
     - 276.2
     - 228
   * - margin_pd1
     - 326.2
     - 277.5
     - 228.8
   * - margin_pd2
     - 326.2
     - 277.5
     - 228.8
   * - margin_pd3
     - 326.2
     - 277.5
     - 228.8
   * - margin_pd4
     - 326.2
     - 277.5
     - 228.8
   * - margin_mnd
     - 135.7
     - 87.75
     - 39.51
   * - margin_mno
     - 135.8
     - 87.79
     - 39.53
   * - margin_mcd
     - 43.61
     - 89.86
     - 136.3
   * - margin_mco
     - 44.82
     - 90.74
     - 136.7
   * - margin_msd
     - 151.5
     - 153.1
     - 154.8
   * - margin_mso
     - 288.9
     - 287.3
     - 285.6
   * - margin_mt
     - 182.4
     - 184.2
     - 186.2
   * - margin_least
     - 43.61
     - 87.75
     - 39.51
   * - diode_sum
     - 179.3
     - 177.6
     - 175.8
   * - output_sum
     - 180.6
     - 178.5
     - 176.3
   * - margin_m2
     - 41.53
     - 38.41
     - 35.14
   * - margin_m2c
     - 288.2
     - 241.9
     - 195.9
   * - g
     - 424.2
     - 422.1
     - 419.9
   * - x
     - 214.7
     - 217.1
     - 219.2
   * - d
     - 422.9
     - 421.2
     - 419.4
   * - xd
     - 214.7
     - 217.1
     - 219.2
   * - tail
     - 866.2
     - 865.1
     - 863.9
   * - ncas
     - 463.2
     - 456.7
     - 449.9
   * - dg
     - 286.8
     - 287.9
     - 289.1

headroom at sf_hot_low, in mV
-----------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 137.3
     - 89.4
     - 41.69
   * - margin_po2
     - 137.3
     - 89.4
     - 41.69
   * - margin_po3
     - 137.3
     - 89.4
     - 41.69
   * - margin_po4
     - 137.3
     - 89.4
     - 41.69
   * - margin_pd1
     - 144.1
     - 96.41
     - 48.83
   * - margin_pd2
     - 144.1
     - 96.41
     - 48.83
   * - margin_pd3
     - 144.1
     - 96.41
     - 48.83
   * - margin_pd4
     - 144.1
     - 96.41
     - 48.83
   * - margin_mnd
     - 122.8
     - 75.53
     - 27.85
   * - margin_mno
     - 123.2
     - 75.89
     - 28.19
   * - margin_mcd
     - 39.26
     - 83.94
     - 128.9
   * - margin_mco
     - 45.25
     - 90.16
     - 135.2
   * - margin_msd
     - 107.6
     - 109.4
     - 111.4
   * - margin_mso
     - 303.3
     - 301.5
     - 299.7
   * - margin_mt
     - 78.78
     - 80.91
     - 82.9
   * - margin_least
     - 39.26
     - 75.53
     - 27.85
   * - diode_sum
     - 162.1
     - 159.5
     - 156.8
   * - output_sum
     - 168.4
     - 166.1
     - 163.4
   * - margin_m2
     - 25.56
     - 20.87
     - 15.53
   * - margin_m2c
     - 180.8
     - 136.4
     - 92.74
   * - g
     - 492
     - 489.4
     - 486.7
   * - x
     - 247.4
     - 250.5
     - 253.2
   * - d
     - 485.6
     - 482.9
     - 480.1
   * - xd
     - 247
     - 250.1
     - 252.9
   * - tail
     - 801.1
     - 799.9
     - 798.9
   * - ncas
     - 479
     - 472
     - 464.6
   * - dg
     - 296.3
     - 297.3
     - 298.5

headroom at fs_hot_low, in mV
-----------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 233.9
     - 186
     - 138.1
   * - margin_po2
     - 233.9
     - 186
     - 138.1
   * - margin_po3
     - 233.9
     - 186
     - 138.1
   * - margin_po4
     - 233.9
     - 186
     - 138.1
   * - margin_pd1
     - 242.6
     - 194.8
     - 146.8
   * - margin_pd2
     - 242.6
     - 194.8
     - 146.8
   * - margin_pd3
     - 242.6
     - 194.8
     - 146.8
   * - margin_pd4
     - 242.6
     - 194.8
     - 146.8
   * - margin_mnd
     - 113.6
     - 66.49
     - 18.73
   * - margin_mno
     - 114.2
     - 66.97
     - 19.16
   * - margin_mcd
     - -10.54
     - 34.11
     - 79.33
   * - margin_mco
     - -2.864
     - 42
     - 87.16
   * - margin_msd
     - 54.38
     - 56.13
     - 58.18
   * - margin_mso
     - 247.7
     - 245.9
     - 244
   * - margin_mt
     - 39.07
     - 41.46
     - 43.94
   * - margin_least
     - -10.54
     - 34.11
     - 18.73
   * - diode_sum
     - 103
     - 100.6
     - 98.06
   * - output_sum
     - 111.3
     - 109
     - 106.3
   * - margin_m2
     - 8.04
     - 3.878
     - -0.6479
   * - margin_m2c
     - 200
     - 155
     - 110.4
   * - g
     - 435.2
     - 432.6
     - 429.9
   * - x
     - 237.5
     - 240.7
     - 243.3
   * - d
     - 427
     - 424.3
     - 421.7
   * - xd
     - 236.9
     - 240.2
     - 242.9
   * - tail
     - 840
     - 838.6
     - 837.1
   * - ncas
     - 422.1
     - 414.8
     - 407.1
   * - dg
     - 241.8
     - 242.8
     - 244.1

headroom at ff_hot_low, in mV
-----------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 173.2
     - 125.1
     - 77.09
   * - margin_po2
     - 173.2
     - 125.1
     - 77.09
   * - margin_po3
     - 173.2
     - 125.1
     - 77.09
   * - margin_po4
     - 173.2
     - 125.1
     - 77.09
   * - margin_pd1
     - 183.1
     - 135.2
     - 87.24
   * - margin_pd2
     - 183.1
     - 135.2
     - 87.24
   * - margin_pd3
     - 183.1
     - 135.2
     - 87.24
   * - margin_pd4
     - 183.1
     - 135.2
     - 87.24
   * - margin_mnd
     - 108.1
     - 60.82
     - 12.83
   * - margin_mno
     - 108.8
     - 61.37
     - 13.32
   * - margin_mcd
     - -7.525
     - 37.48
     - 83.13
   * - margin_mco
     - 1.272
     - 46.6
     - 92.25
   * - margin_msd
     - 37.63
     - 39.44
     - 41.61
   * - margin_mso
     - 246.8
     - 245.2
     - 243.6
   * - margin_mt
     - 77.47
     - 79.65
     - 81.8
   * - margin_least
     - -7.525
     - 37.48
     - 12.83
   * - diode_sum
     - 100.6
     - 98.31
     - 95.95
   * - output_sum
     - 110.1
     - 108
     - 105.6
   * - margin_m2
     - -6.465
     - -10.84
     - -15.67
   * - margin_m2c
     - 185.2
     - 140.3
     - 95.96
   * - g
     - 440.9
     - 438.6
     - 436.1
   * - x
     - 237.5
     - 240.5
     - 243
   * - d
     - 431.6
     - 429
     - 426.6
   * - xd
     - 236.9
     - 240
     - 242.5
   * - tail
     - 795.2
     - 794
     - 792.8
   * - ncas
     - 408.6
     - 401.3
     - 393.6
   * - dg
     - 231.8
     - 232.8
     - 234.1

headroom at ss_cold_high, in mV
-------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 331.2
     - 282.8
     - 234.5
   * - margin_po2
     - 331.2
     - 282.8
     - 234.5
   * - margin_po3
     - 331.2
     - 282.8
     - 234.5
   * - margin_po4
     - 331.2
     - 282.8
     - 234.5
   * - margin_pd1
     - 321.4
     - 272.3
     - 223.2
   * - margin_pd2
     - 321.4
     - 272.3
     - 223.2
   * - margin_pd3
     - 321.4
     - 272.3
     - 223.2
   * - margin_pd4
     - 321.4
     - 272.3
     - 223.2
   * - margin_mnd
     - 159.6
     - 111.3
     - 62.74
   * - margin_mno
     - 159.2
     - 110.9
     - 62.36
   * - margin_mcd
     - 148.6
     - 195.5
     - 242.6
   * - margin_mco
     - 139
     - 185.2
     - 231.5
   * - margin_msd
     - 286
     - 287.5
     - 289
   * - margin_mso
     - 383.2
     - 381.6
     - 379.9
   * - margin_mt
     - 310.2
     - 311.6
     - 313.1
   * - margin_least
     - 139
     - 110.9
     - 62.36
   * - diode_sum
     - 308.1
     - 306.8
     - 305.3
   * - output_sum
     - 298.1
     - 296.1
     - 293.9
   * - margin_m2
     - 100.6
     - 97.95
     - 95.21
   * - margin_m2c
     - 318.2
     - 271.4
     - 224.7
   * - g
     - 485.7
     - 483.7
     - 481.7
   * - x
     - 208.4
     - 210.5
     - 212.3
   * - d
     - 495.6
     - 494.4
     - 493.1
   * - xd
     - 208.8
     - 210.9
     - 212.7
   * - tail
     - 894.6
     - 893.7
     - 892.8
   * - ncas
     - 563.5
     - 557.5
     - 551.4
   * - dg
     - 388.5
     - 389.6
     - 390.8

headroom at ss_bcs_hot_low, in mV
---------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 159.1
     - 111.5
     - 63.96
   * - margin_po2
     - 159.1
     - 111.5
     - 63.96
   * - margin_po3
     - 159.1
     - 111.5
     - 63.96
   * - margin_po4
     - 159.1
     - 111.5
     - 63.96
   * - margin_pd1
     - 175.4
     - 128.2
     - 81.17
   * - margin_pd2
     - 175.4
     - 128.2
     - 81.17
   * - margin_pd3
     - 175.4
     - 128.2
     - 81.17
   * - margin_pd4
     - 175.4
     - 128.2
     - 81.17
   * - margin_mnd
     - 128.9
     - 81.53
     - 33.8
   * - margin_mno
     - 129.8
     - 82.42
     - 34.64
   * - margin_mcd
     - 64.7
     - 109
     - 153.5
   * - margin_mco
     - 79.73
     - 124.4
     - 169.3
   * - margin_msd
     - 136.2
     - 138
     - 140
   * - margin_mso
     - 341.7
     - 339.7
     - 337.7
   * - margin_mt
     - -1.155
     - 1.459
     - 4.076
   * - margin_least
     - -1.155
     - 1.459
     - 4.076
   * - diode_sum
     - 193.6
     - 190.5
     - 187.3
   * - output_sum
     - 209.6
     - 206.8
     - 204
   * - margin_m2
     - 35.87
     - 30.03
     - 22.36
   * - margin_m2c
     - 158
     - 115.2
     - 74.39
   * - g
     - 534.7
     - 531.7
     - 528.7
   * - x
     - 256.2
     - 259.1
     - 261.7
   * - d
     - 518.9
     - 515.6
     - 512.2
   * - xd
     - 255.3
     - 258.2
     - 260.9
   * - tail
     - 872.8
     - 871.3
     - 869.9
   * - ncas
     - 515.2
     - 508.2
     - 500.8
   * - dg
     - 329.2
     - 330.1
     - 331.1

headroom at ff_wcs_hot_low, in mV
---------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 206.8
     - 158.6
     - 110.4
   * - margin_po2
     - 206.8
     - 158.6
     - 110.4
   * - margin_po3
     - 206.8
     - 158.6
     - 110.4
   * - margin_po4
     - 206.8
     - 158.6
     - 110.4
   * - margin_pd1
     - 206.5
     - 158.2
     - 109.8
   * - margin_pd2
     - 206.5
     - 158.2
     - 109.8
   * - margin_pd3
     - 206.5
     - 158.2
     - 109.8
   * - margin_pd4
     - 206.5
     - 158.2
     - 109.8
   * - margin_mnd
     - 108.2
     - 61.53
     - 13.84
   * - margin_mno
     - 108.1
     - 61.48
     - 13.79
   * - margin_mcd
     - -31.93
     - 12.76
     - 58.43
   * - margin_mco
     - -32.66
     - 12.05
     - 57.47
   * - margin_msd
     - 26.87
     - 28.61
     - 30.7
   * - margin_mso
     - 213
     - 211.5
     - 209.9
   * - margin_mt
     - 117.1
     - 119.1
     - 121.1
   * - margin_least
     - -32.66
     - 12.05
     - 13.79
   * - diode_sum
     - 76.24
     - 74.29
     - 72.27
   * - output_sum
     - 75.43
     - 73.53
     - 71.26
   * - margin_m2
     - -0.05511
     - -4.009
     - -8.253
   * - margin_m2c
     - 219
     - 173.5
     - 128.2
   * - g
     - 397.3
     - 395.1
     - 392.8
   * - x
     - 229.4
     - 233.2
     - 235.9
   * - d
     - 398.1
     - 395.8
     - 393.8
   * - xd
     - 229.5
     - 233.2
     - 236
   * - tail
     - 768.8
     - 767.6
     - 766.4
   * - ncas
     - 388.9
     - 381.7
     - 374.1
   * - dg
     - 211.1
     - 212.2
     - 213.6

headroom at tt_wcs_hot_high, in mV
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 225.4
     - 176.8
     - 128.4
   * - margin_po2
     - 225.4
     - 176.8
     - 128.4
   * - margin_po3
     - 225.4
     - 176.8
     - 128.4
   * - margin_po4
     - 225.4
     - 176.8
     - 128.4
   * - margin_pd1
     - 218.2
     - 169.4
     - 120.5
   * - margin_pd2
     - 218.2
     - 169.4
     - 120.5
   * - margin_pd3
     - 218.2
     - 169.4
     - 120.5
   * - margin_pd4
     - 218.2
     - 169.4
     - 120.5
   * - margin_mnd
     - 117.6
     - 70.34
     - 22.59
   * - margin_mno
     - 117.1
     - 69.9
     - 22.17
   * - margin_mcd
     - 23.19
     - 68.89
     - 115.1
   * - margin_mco
     - 16.03
     - 61.48
     - 107.2
   * - margin_msd
     - 80.21
     - 82.12
     - 84.32
   * - margin_mso
     - 270.1
     - 268.8
     - 267.5
   * - margin_mt
     - 267.6
     - 269.3
     - 271
   * - margin_least
     - 16.03
     - 61.48
     - 22.17
   * - diode_sum
     - 140.8
     - 139.2
     - 137.7
   * - output_sum
     - 133.2
     - 131.4
     - 129.4
   * - margin_m2
     - 17.85
     - 13.82
     - 9.476
   * - margin_m2c
     - 193.3
     - 147.4
     - 101.7
   * - g
     - 456.7
     - 454.8
     - 452.9
   * - x
     - 240.6
     - 243.8
     - 246.6
   * - d
     - 464.2
     - 462.6
     - 461.2
   * - xd
     - 241
     - 244.2
     - 247.1
   * - tail
     - 854.3
     - 853.3
     - 852.3
   * - ncas
     - 446.8
     - 439.9
     - 432.8
   * - dg
     - 266.8
     - 268.1
     - 269.7

headroom at tt_bcs_hot_high, in mV
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 190.3
     - 141.9
     - 93.62
   * - margin_po2
     - 190.3
     - 141.9
     - 93.62
   * - margin_po3
     - 190.3
     - 141.9
     - 93.62
   * - margin_po4
     - 190.3
     - 141.9
     - 93.62
   * - margin_pd1
     - 192.1
     - 143.7
     - 95.07
   * - margin_pd2
     - 192.1
     - 143.7
     - 95.07
   * - margin_pd3
     - 192.1
     - 143.7
     - 95.07
   * - margin_pd4
     - 192.1
     - 143.7
     - 95.07
   * - margin_mnd
     - 116.6
     - 69.09
     - 21.09
   * - margin_mno
     - 116.7
     - 69.16
     - 21.14
   * - margin_mcd
     - 50.51
     - 96.25
     - 142.4
   * - margin_mco
     - 51.73
     - 97.43
     - 143.4
   * - margin_msd
     - 91.32
     - 93.26
     - 95.52
   * - margin_mso
     - 304.7
     - 303.4
     - 302.1
   * - margin_mt
     - 225
     - 226.9
     - 228.7
   * - margin_least
     - 50.51
     - 69.09
     - 21.09
   * - diode_sum
     - 167.1
     - 165.3
     - 163.5
   * - output_sum
     - 168.5
     - 166.6
     - 164.5
   * - margin_m2
     - 11.94
     - 7.501
     - 2.572
   * - margin_m2c
     - 156.3
     - 110.9
     - 65.8
   * - g
     - 501.9
     - 500
     - 497.9
   * - x
     - 248.4
     - 251.3
     - 253.9
   * - d
     - 500.6
     - 498.7
     - 497
   * - xd
     - 248.3
     - 251.2
     - 253.9
   * - tail
     - 882.8
     - 881.7
     - 880.8
   * - ncas
     - 467.1
     - 460.2
     - 453
   * - dg
     - 288.5
     - 289.8
     - 291.4

headroom at ss_wcs_hot_high, in mV
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 216.8
     - 168.5
     - 120.2
   * - margin_po2
     - 216.8
     - 168.5
     - 120.2
   * - margin_po3
     - 216.8
     - 168.5
     - 120.2
   * - margin_po4
     - 216.8
     - 168.5
     - 120.2
   * - margin_pd1
     - 210.9
     - 162.3
     - 113.7
   * - margin_pd2
     - 210.9
     - 162.3
     - 113.7
   * - margin_pd3
     - 210.9
     - 162.3
     - 113.7
   * - margin_pd4
     - 210.9
     - 162.3
     - 113.7
   * - margin_mnd
     - 128.1
     - 80.89
     - 33.31
   * - margin_mno
     - 127.7
     - 80.53
     - 32.96
   * - margin_mcd
     - 63.44
     - 108.8
     - 154.5
   * - margin_mco
     - 57.48
     - 102.6
     - 147.9
   * - margin_msd
     - 132
     - 133.9
     - 136
   * - margin_mso
     - 319.3
     - 317.8
     - 316.3
   * - margin_mt
     - 227.3
     - 229.2
     - 231.1
   * - margin_least
     - 57.48
     - 80.53
     - 32.96
   * - diode_sum
     - 191.5
     - 189.7
     - 187.8
   * - output_sum
     - 185.2
     - 183.2
     - 180.9
   * - margin_m2
     - 42.16
     - 37.98
     - 33.44
   * - margin_m2c
     - 178.5
     - 132.9
     - 87.59
   * - g
     - 505.4
     - 503.3
     - 501.1
   * - x
     - 250
     - 253.2
     - 256.2
   * - d
     - 511.7
     - 509.8
     - 507.9
   * - xd
     - 250.3
     - 253.6
     - 256.5
   * - tail
     - 893.9
     - 892.8
     - 891.7
   * - ncas
     - 502.5
     - 495.9
     - 489
   * - dg
     - 318.1
     - 319.3
     - 320.8

headroom at ss_bcs_hot_high, in mV
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 181.6
     - 133.5
     - 85.41
   * - margin_po2
     - 181.6
     - 133.5
     - 85.41
   * - margin_po3
     - 181.6
     - 133.5
     - 85.41
   * - margin_po4
     - 181.6
     - 133.5
     - 85.41
   * - margin_pd1
     - 184.5
     - 136.4
     - 88.14
   * - margin_pd2
     - 184.5
     - 136.4
     - 88.14
   * - margin_pd3
     - 184.5
     - 136.4
     - 88.14
   * - margin_pd4
     - 184.5
     - 136.4
     - 88.14
   * - margin_mnd
     - 126.8
     - 79.31
     - 31.49
   * - margin_mno
     - 126.9
     - 79.44
     - 31.6
   * - margin_mcd
     - 91.34
     - 136.7
     - 182.3
   * - margin_mco
     - 93.66
     - 139
     - 184.5
   * - margin_msd
     - 143.1
     - 145
     - 147.2
   * - margin_mso
     - 353.9
     - 352.4
     - 350.9
   * - margin_mt
     - 184.3
     - 186.4
     - 188.4
   * - margin_least
     - 91.34
     - 79.31
     - 31.49
   * - diode_sum
     - 218.1
     - 216
     - 213.8
   * - output_sum
     - 220.6
     - 218.4
     - 216.1
   * - margin_m2
     - 37.62
     - 32.89
     - 27.56
   * - margin_m2c
     - 139.6
     - 94.64
     - 50.17
   * - g
     - 550.8
     - 548.6
     - 546.3
   * - x
     - 257.5
     - 260.5
     - 263.2
   * - d
     - 548.4
     - 546.1
     - 544
   * - xd
     - 257.3
     - 260.4
     - 263.1
   * - tail
     - 922.6
     - 921.4
     - 920.3
   * - ncas
     - 522.6
     - 515.9
     - 508.9
   * - dg
     - 340
     - 341.2
     - 342.5

headroom at ff_wcs_hot_high, in mV
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 230.1
     - 181.4
     - 132.7
   * - margin_po2
     - 230.1
     - 181.4
     - 132.7
   * - margin_po3
     - 230.1
     - 181.4
     - 132.7
   * - margin_po4
     - 230.1
     - 181.4
     - 132.7
   * - margin_pd1
     - 220
     - 171
     - 121.8
   * - margin_pd2
     - 220
     - 171
     - 121.8
   * - margin_pd3
     - 220
     - 171
     - 121.8
   * - margin_pd4
     - 220
     - 171
     - 121.8
   * - margin_mnd
     - 108.4
     - 61.27
     - 13.39
   * - margin_mno
     - 107.6
     - 60.64
     - 12.81
   * - margin_mcd
     - -12.47
     - 33.38
     - 80.02
   * - margin_mco
     - -22.23
     - 23.23
     - 69.28
   * - margin_msd
     - 31.27
     - 33.17
     - 35.44
   * - margin_mso
     - 223.2
     - 222.1
     - 221
   * - margin_mt
     - 309.7
     - 311.2
     - 312.8
   * - margin_least
     - -22.23
     - 23.23
     - 12.81
   * - diode_sum
     - 95.92
     - 94.65
     - 93.42
   * - output_sum
     - 85.34
     - 83.87
     - 82.08
   * - margin_m2
     - -1.225
     - -5.105
     - -9.279
   * - margin_m2c
     - 208.2
     - 162
     - 116
   * - g
     - 410.2
     - 408.6
     - 406.9
   * - x
     - 231.4
     - 234.9
     - 237.7
   * - d
     - 420.6
     - 419.2
     - 418.1
   * - xd
     - 232.2
     - 235.5
     - 238.3
   * - tail
     - 812.9
     - 812
     - 811.1
   * - ncas
     - 394.8
     - 387.8
     - 380.5
   * - dg
     - 218.2
     - 219.6
     - 221.3

headroom at sf_wcs_hot_high, in mV
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 175.8
     - 127.4
     - 78.97
   * - margin_po2
     - 175.8
     - 127.4
     - 78.97
   * - margin_po3
     - 175.8
     - 127.4
     - 78.97
   * - margin_po4
     - 175.8
     - 127.4
     - 78.97
   * - margin_pd1
     - 167.6
     - 118.9
     - 70.07
   * - margin_pd2
     - 167.6
     - 118.9
     - 70.07
   * - margin_pd3
     - 167.6
     - 118.9
     - 70.07
   * - margin_pd4
     - 167.6
     - 118.9
     - 70.07
   * - margin_mnd
     - 122.8
     - 75.47
     - 27.78
   * - margin_mno
     - 122.2
     - 74.99
     - 27.31
   * - margin_mcd
     - 48.61
     - 94.26
     - 140.3
   * - margin_mco
     - 40.48
     - 85.91
     - 131.6
   * - margin_msd
     - 107.3
     - 109.2
     - 111.4
   * - margin_mso
     - 298.3
     - 297.1
     - 295.7
   * - margin_mt
     - 288.5
     - 290.1
     - 291.6
   * - margin_least
     - 40.48
     - 74.99
     - 27.31
   * - diode_sum
     - 171.4
     - 169.7
     - 168.1
   * - output_sum
     - 162.7
     - 160.9
     - 158.9
   * - margin_m2
     - 28.15
     - 24.01
     - 19.51
   * - margin_m2c
     - 183.7
     - 137.9
     - 92.23
   * - g
     - 485.4
     - 483.5
     - 481.6
   * - x
     - 245.8
     - 249
     - 251.9
   * - d
     - 494
     - 492.3
     - 490.8
   * - xd
     - 246.3
     - 249.5
     - 252.4
   * - tail
     - 833.8
     - 832.9
     - 832.1
   * - ncas
     - 476.2
     - 469.5
     - 462.5
   * - dg
     - 294.3
     - 295.7
     - 297.3

headroom at sf_bcs_hot_high, in mV
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 140.6
     - 92.29
     - 44.11
   * - margin_po2
     - 140.6
     - 92.29
     - 44.11
   * - margin_po3
     - 140.6
     - 92.29
     - 44.11
   * - margin_po4
     - 140.6
     - 92.29
     - 44.11
   * - margin_pd1
     - 141.1
     - 92.7
     - 44.3
   * - margin_pd2
     - 141.1
     - 92.7
     - 44.3
   * - margin_pd3
     - 141.1
     - 92.7
     - 44.3
   * - margin_pd4
     - 141.1
     - 92.7
     - 44.3
   * - margin_mnd
     - 121.5
     - 73.96
     - 26.01
   * - margin_mno
     - 121.5
     - 73.95
     - 26
   * - margin_mcd
     - 76.58
     - 122.2
     - 168.3
   * - margin_mco
     - 76.55
     - 122.2
     - 168
   * - margin_msd
     - 118.4
     - 120.4
     - 122.6
   * - margin_mso
     - 333
     - 331.7
     - 330.4
   * - margin_mt
     - 245.8
     - 247.4
     - 248.9
   * - margin_least
     - 76.55
     - 73.95
     - 26
   * - diode_sum
     - 198.1
     - 196.2
     - 194.3
   * - output_sum
     - 198
     - 196.1
     - 194
   * - margin_m2
     - 23.02
     - 18.37
     - 13.16
   * - margin_m2c
     - 145.1
     - 99.87
     - 55.01
   * - g
     - 530.9
     - 528.9
     - 526.9
   * - x
     - 253.4
     - 256.4
     - 259.1
   * - d
     - 531
     - 529
     - 527.2
   * - xd
     - 253.4
     - 256.4
     - 259.1
   * - tail
     - 862.5
     - 861.7
     - 861.1
   * - ncas
     - 496.5
     - 489.8
     - 482.7
   * - dg
     - 316.4
     - 317.6
     - 319.1

headroom at fs_wcs_hot_high, in mV
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 273.1
     - 224.5
     - 176
   * - margin_po2
     - 273.1
     - 224.5
     - 176
   * - margin_po3
     - 273.1
     - 224.5
     - 176
   * - margin_po4
     - 273.1
     - 224.5
     - 176
   * - margin_pd1
     - 266.3
     - 217.5
     - 168.5
   * - margin_pd2
     - 266.3
     - 217.5
     - 168.5
   * - margin_pd3
     - 266.3
     - 217.5
     - 168.5
   * - margin_pd4
     - 266.3
     - 217.5
     - 168.5
   * - margin_mnd
     - 113.1
     - 65.94
     - 18.16
   * - margin_mno
     - 112.6
     - 65.51
     - 17.75
   * - margin_mcd
     - -0.2579
     - 45.41
     - 91.68
   * - margin_mco
     - -6.968
     - 38.41
     - 84.17
   * - margin_msd
     - 54.62
     - 56.5
     - 58.7
   * - margin_mso
     - 243
     - 241.7
     - 240.4
   * - margin_mt
     - 247.5
     - 249.3
     - 251.1
   * - margin_least
     - -6.968
     - 38.41
     - 17.75
   * - diode_sum
     - 112.9
     - 111.3
     - 109.8
   * - output_sum
     - 105.6
     - 103.9
     - 101.9
   * - margin_m2
     - 9.887
     - 5.978
     - 1.78
   * - margin_m2c
     - 203.2
     - 157.2
     - 111.5
   * - g
     - 429
     - 427.2
     - 425.3
   * - x
     - 235.5
     - 238.9
     - 241.7
   * - d
     - 436.1
     - 434.5
     - 433.1
   * - xd
     - 236
     - 239.3
     - 242.1
   * - tail
     - 873.9
     - 872.8
     - 871.7
   * - ncas
     - 419.3
     - 412.3
     - 405.1
   * - dg
     - 240.6
     - 241.9
     - 243.5

headroom at fs_bcs_hot_high, in mV
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - VSS held -50 mV
     - VSS at VSSQ
     - VSS held +50 mV
   * - margin_po1
     - 238.3
     - 189.9
     - 141.5
   * - margin_po2
     - 238.3
     - 189.9
     - 141.5
   * - margin_po3
     - 238.3
     - 189.9
     - 141.5
   * - margin_po4
     - 238.3
     - 189.9
     - 141.5
   * - margin_pd1
     - 240.9
     - 192.4
     - 143.7
   * - margin_pd2
     - 240.9
     - 192.4
     - 143.7
   * - margin_pd3
     - 240.9
     - 192.4
     - 143.7
   * - margin_pd4
     - 240.9
     - 192.4
     - 143.7
   * - margin_mnd
     - 112.3
     - 64.79
     - 16.76
   * - margin_mno
     - 112.5
     - 64.9
     - 16.84
   * - margin_mcd
     - 26.39
     - 72.16
     - 118.5
   * - margin_mco
     - 28.34
     - 74.06
     - 120
   * - margin_msd
     - 65.69
     - 67.61
     - 69.89
   * - margin_mso
     - 277.5
     - 276.2
     - 274.9
   * - margin_mt
     - 205.1
     - 207.1
     - 209.1
   * - margin_least
     - 26.39
     - 64.79
     - 16.76
   * - diode_sum
     - 138.7
     - 137
     - 135.2
   * - output_sum
     - 140.8
     - 139
     - 136.9
   * - margin_m2
     - 3.862
     - -0.4018
     - -5.105
   * - margin_m2c
     - 166.9
     - 121.4
     - 76.18
   * - g
     - 473.9
     - 471.9
     - 469.9
   * - x
     - 243.4
     - 246.3
     - 248.9
   * - d
     - 471.8
     - 469.9
     - 468.3
   * - xd
     - 243.3
     - 246.2
     - 248.8
   * - tail
     - 902.2
     - 901.1
     - 899.9
   * - ncas
     - 439.5
     - 432.5
     - 425.1
   * - dg
     - 262.1
     - 263.4
     - 264.9

Misses
------

None of the figures above misses its locked row.
