Crossings
=========

Written by tools/crossings.py (``make crossings``) from ``signoff sim benches/crossings.toml`` on commit 0eeddcb.
Every bench runs on the extracted core with the other blocks from their schematics, except
headroom, a design bench with device probes, which runs with ``--schematic``. A figure
marked (missed) is outside its locked row. Corners: sf and fs at 1.2 V and 27 C and at
1.08 V and 125 C; ff with bcs passives at 1.08 V and 125 C; ss with wcs passives at 1.32 V
and -40 C; ss devices with bcs passives and ff devices with wcs passives at 1.08 V and 125 C.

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
     - 1.803
     - 0.9963
     - 10.14
     - 541.7
   * - fs_typical
     - 1.348
     - 0.9741
     - 9.945
     - 526.8
   * - sf_hot_low
     - 1.063
     - 1.203
     - 13.6
     - 779.4
   * - fs_hot_low
     - 0.7565
     - 1.176
     - 13.34
     - 759.5
   * - ff_hot_low
     - 0.6149
     - 1.42
     - 16.08
     - 943.4
   * - ss_cold_high
     - 1.671
     - 0.7576
     - 7.014
     - 330.9
   * - ss_bcs_hot_low
     - 1.017
     - 1.331
     - 15.06
     - 879
   * - ff_wcs_hot_low
     - 0.8367
     - 1.08
     - 12.25
     - 686.2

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
     - 54.66
     - 63.84
     - 31.62
     - 23.84
   * - fs_typical
     - 57.26
     - 63.97
     - 31.25
     - 23.76
   * - sf_hot_low
     - 50.65
     - 63.83
     - 31.26
     - 24.58
   * - fs_hot_low
     - 54.21
     - 63.61
     - 30.81
     - 24.43
   * - ff_hot_low
     - 52.33
     - 58.39
     - 37.38
     - 23.1
   * - ss_cold_high
     - 56.51
     - 66.82
     - 26.77
     - 24.68
   * - ss_bcs_hot_low
     - 52.07
     - 60.32
     - 35.33
     - 22.38
   * - ff_wcs_hot_low
     - 52.76
     - 66.02
     - 27.37
     - 26.54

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
     - 56.43
     - 63.76
     - 32.13
     - 23.76
   * - fs_typical
     - 58.44
     - 63.84
     - 31.66
     - 23.9
   * - sf_hot_low
     - 53.25
     - 63.4
     - 31.77
     - 24.68
   * - fs_hot_low
     - 54.46
     - 62.1
     - 30.49
     - 25.68
   * - ff_hot_low
     - 52.95
     - 56.45
     - 36.78
     - 23.99
   * - ss_cold_high
     - 57.82
     - 66.83
     - 27.21
     - 24.56
   * - ss_bcs_hot_low
     - 54.42
     - 60.1
     - 35.93
     - 22.31
   * - ff_wcs_hot_low
     - 52.18
     - 63.32
     - 26.59
     - 29.04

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
     - 52.21
     - 63.91
     - 31.02
     - 23.98
   * - fs_typical
     - 55.7
     - 63.89
     - 30.79
     - 23.85
   * - sf_hot_low
     - 46.21
     - 63.9
     - 30.24
     - 25.16
   * - fs_hot_low
     - 52.03
     - 63.61
     - 30.52
     - 24.36
   * - ff_hot_low
     - 49.34
     - 58.43
     - 36.89
     - 23.16
   * - ss_cold_high
     - 54.93
     - 66.83
     - 26.28
     - 24.8
   * - ss_bcs_hot_low
     - 48.38
     - 60.33
     - 34.39
     - 22.68
   * - ff_wcs_hot_low
     - 50.69
     - 66.46
     - 27.29
     - 26.03

gnd_ac, VSS at VSSQ
-------------------

.. list-table::
   :header-rows: 1

   * - crossing
     - rejection_1mhz_db
     - rejection_10mhz_db
   * - sf_typical
     - 46.2
     - 27.4
   * - fs_typical
     - 52.51
     - 26.4
   * - sf_hot_low
     - 47.26
     - 26.75
   * - fs_hot_low
     - 52.35
     - 25.19
   * - ff_hot_low
     - 52.72
     - 27.31
   * - ss_cold_high
     - 50.39
     - 25.76
   * - ss_bcs_hot_low
     - 49.33
     - 28.09
   * - ff_wcs_hot_low
     - 48.94
     - 23.43

gnd_ac, VSS held -50 mV from VSSQ
---------------------------------

.. list-table::
   :header-rows: 1

   * - crossing
     - rejection_1mhz_db
     - rejection_10mhz_db
   * - sf_typical
     - 50.16
     - 27.21
   * - fs_typical
     - 51.83
     - 26.18
   * - sf_hot_low
     - 56.13
     - 26.03
   * - fs_hot_low
     - 44.27
     - 23.53
   * - ff_hot_low
     - 46.82
     - 25.4
   * - ss_cold_high
     - 51.95
     - 25.81
   * - ss_bcs_hot_low
     - 55.56
     - 27.72
   * - ff_wcs_hot_low
     - 40.95
     - 20.58

gnd_ac, VSS held +50 mV from VSSQ
---------------------------------

.. list-table::
   :header-rows: 1

   * - crossing
     - rejection_1mhz_db
     - rejection_10mhz_db
   * - sf_typical
     - 40.64
     - 28.05
   * - fs_typical
     - 48.74
     - 26.52
   * - sf_hot_low
     - 39.55
     - 27.77
   * - fs_hot_low
     - 51.91
     - 25.59
   * - ff_hot_low
     - 48.27
     - 27.07
   * - ss_cold_high
     - 47.73
     - 25.79
   * - ss_bcs_hot_low
     - 42.66
     - 28.82
   * - ff_wcs_hot_low
     - 51.27
     - 24.44

gnd_step
--------

.. list-table::
   :header-rows: 1

   * - crossing
     - peak_mv
     - x_peak_mv
     - ncas_peak_mv
   * - sf_typical
     - 9.405
     - 16.98
     - 16.05
   * - fs_typical
     - 9.421
     - 17.21
     - 16.46
   * - sf_hot_low
     - 10.55
     - 18.18
     - 17.01
   * - fs_hot_low
     - 11.46
     - 19.26
     - 17.64
   * - ff_hot_low
     - 12.29
     - 20.37
     - 18.77
   * - ss_cold_high
     - 8.317
     - 15.5
     - 14.75
   * - ss_bcs_hot_low
     - 10.6
     - 18.62
     - 17.76
   * - ff_wcs_hot_low
     - 12.75
     - 20.35
     - 17.5

startup
-------

.. list-table::
   :header-rows: 1

   * - crossing
     - settle_us
   * - sf_typical
     - 5.705
   * - fs_typical
     - 5.895
   * - sf_hot_low
     - 6.201
   * - fs_hot_low
     - 6.781
   * - ff_hot_low
     - 6.365
   * - ss_cold_high
     - 6.314
   * - ss_bcs_hot_low
     - 7.123
   * - ff_wcs_hot_low
     - 6.221

headroom
--------

.. list-table::
   :header-rows: 1

   * - crossing
     - margin_least_vss_m50_mv
     - a1_db_vss_m50
     - a2_db_vss_m50
     - margin_least_vss_0_mv
     - a1_db_vss_0
     - a2_db_vss_0
     - margin_least_vss_p50_mv
     - a1_db_vss_p50
     - a2_db_vss_p50
   * - sf_typical
     - 25.28
     - 36.5
     - 26.47
     - 73.89
     - 34.89
     - 26.31
     - 40.75
     - 32.58
     - 26.14
   * - fs_typical
     - -20
     - 38.76
     - 26.28
     - 28.4
     - 37.74
     - 26.12
     - 31.99
     - 36.36
     - 25.94
   * - sf_hot_low
     - -28.61
     - 33.93
     - 25.92
     - 18.8
     - 31.5
     - 25.74
     - -2.774
     - 27.27
     - 25.51
   * - fs_hot_low
     - -73.27
     - 35.35
     - 25.78
     - -28.04
     - 35.27
     - 25.6
     - -10.98
     - 33.32
     - 25.38
   * - ff_hot_low
     - -74.13
     - 33.32
     - 26.43
     - -28.45
     - 32.88
     - 26.24
     - -26.3
     - 30.15
     - 25.99
   * - ss_cold_high
     - 86.29
     - 38.74
     - 25.43
     - 115.7
     - 37.6
     - 25.26
     - 66.91
     - 36.19
     - 25.07
   * - ss_bcs_hot_low
     - -16.34
     - 34.78
     - 26.33
     - -13.78
     - 32.64
     - 26.13
     - -11.27
     - 29.22
     - 25.86
   * - ff_wcs_hot_low
     - -94.87
     - 33.34
     - 25.45
     - -52.63
     - 34.06
     - 25.28
     - -14.81
     - 32.2
     - 25.08

Misses
------

None of the figures above misses its locked row.
