Mismatch draws at ff_hot
========================

Written by tools/draws.py (``make draws-ff-hot``) on commit 4afb6b3, extracted core, schematic
mismatch, at ff_hot with VSS held +50 mV from VSSQ and the liveness window on VOUT
at 60 mV. Each draw runs both benches with the same seed::

   signoff sim signoff/beico.toml gnd_ac --corner ff_hot --samples 100 --at vss_dc=0.05 --at vout_window=0.06 -j 2 --out build/draws_ff_hot/gnd_ac
   signoff sim signoff/beico.toml loop --corner ff_hot --samples 100 --at vss_dc=0.05 --at vout_window=0.06 -j 2 --out build/draws_ff_hot/loop

Summary
-------

.. list-table::
   :header-rows: 1

   * - figure
     - locked minimum
     - draws under it
     - worst
   * - 1 MHz rejection (dB)
     - 36
     - 0 of 100
     - 39.32 (sample 77)
   * - loop gain (dB)
     - 45
     - 0 of 100
     - 49.44 (sample 66)
   * - phase margin (deg)
     - 55
     - 0 of 100
     - 61.96 (sample 66)

Draws
-----

.. list-table::
   :header-rows: 1

   * - sample
     - seed
     - 1 MHz rejection (dB)
     - loop gain (dB)
     - phase margin (deg)
   * - 1
     - 1
     - 45.35
     - 51.12
     - 62.98
   * - 2
     - 2
     - 41.23
     - 50.76
     - 62.82
   * - 3
     - 3
     - 43.76
     - 51.66
     - 63.53
   * - 4
     - 4
     - 45.16
     - 50.85
     - 63.2
   * - 5
     - 5
     - 46.05
     - 50.33
     - 62.85
   * - 6
     - 6
     - 44.37
     - 51.52
     - 63.65
   * - 7
     - 7
     - 40.78
     - 51.36
     - 63.19
   * - 8
     - 8
     - 41.52
     - 50.86
     - 63.46
   * - 9
     - 9
     - 41.81
     - 51.51
     - 63.4
   * - 10
     - 10
     - 46.88
     - 50.75
     - 62.98
   * - 11
     - 11
     - 45.16
     - 49.63
     - 62.53
   * - 12
     - 12
     - 45.41
     - 50.93
     - 63.34
   * - 13
     - 13
     - 40.74
     - 52.06
     - 63.41
   * - 14
     - 14
     - 46.81
     - 51.11
     - 63.22
   * - 15
     - 15
     - 46.58
     - 50.73
     - 62.97
   * - 16
     - 16
     - 41.89
     - 50.36
     - 62.64
   * - 17
     - 17
     - 43.17
     - 50.48
     - 62.89
   * - 18
     - 18
     - 40.63
     - 50.79
     - 63.17
   * - 19
     - 19
     - 43.78
     - 51.21
     - 63.22
   * - 20
     - 20
     - 45.56
     - 51.21
     - 63.25
   * - 21
     - 21
     - 43.29
     - 51.21
     - 62.9
   * - 22
     - 22
     - 46.01
     - 50.21
     - 62.62
   * - 23
     - 23
     - 43.56
     - 51.34
     - 63.35
   * - 24
     - 24
     - 44.63
     - 50.64
     - 62.84
   * - 25
     - 25
     - 44.57
     - 50.66
     - 63.27
   * - 26
     - 26
     - 42.07
     - 50.6
     - 63.2
   * - 27
     - 27
     - 41.49
     - 50.91
     - 63.02
   * - 28
     - 28
     - 42.93
     - 51.6
     - 63.08
   * - 29
     - 29
     - 42.59
     - 50.96
     - 63.02
   * - 30
     - 30
     - 42.46
     - 50.26
     - 62.54
   * - 31
     - 31
     - 46.35
     - 51.2
     - 63.18
   * - 32
     - 32
     - 43.5
     - 51.33
     - 63.3
   * - 33
     - 33
     - 41.26
     - 50.96
     - 62.86
   * - 34
     - 34
     - 45.76
     - 51.23
     - 63.24
   * - 35
     - 35
     - 45.18
     - 50.54
     - 62.92
   * - 36
     - 36
     - 39.76
     - 51.31
     - 63.22
   * - 37
     - 37
     - 44.93
     - 50.58
     - 63.13
   * - 38
     - 38
     - 42.48
     - 50.75
     - 63.04
   * - 39
     - 39
     - 46.1
     - 50.62
     - 62.68
   * - 40
     - 40
     - 43.42
     - 50.56
     - 62.95
   * - 41
     - 41
     - 46.62
     - 51.21
     - 63.53
   * - 42
     - 42
     - 46.26
     - 51.26
     - 63.26
   * - 43
     - 43
     - 44.59
     - 51.69
     - 63.38
   * - 44
     - 44
     - 44.85
     - 50.63
     - 62.89
   * - 45
     - 45
     - 42.08
     - 51.24
     - 63.38
   * - 46
     - 46
     - 44.54
     - 50.56
     - 63.14
   * - 47
     - 47
     - 43.71
     - 50.88
     - 63.01
   * - 48
     - 48
     - 46.05
     - 51.87
     - 63.67
   * - 49
     - 49
     - 46.31
     - 51.14
     - 63.32
   * - 50
     - 50
     - 42.37
     - 51.66
     - 63.1
   * - 51
     - 51
     - 46.21
     - 51.21
     - 63.16
   * - 52
     - 52
     - 44.41
     - 50.72
     - 63.09
   * - 53
     - 53
     - 43.41
     - 51.04
     - 63.36
   * - 54
     - 54
     - 44.28
     - 50.73
     - 63.09
   * - 55
     - 55
     - 46.93
     - 49.61
     - 62.39
   * - 56
     - 56
     - 44.74
     - 51.12
     - 63.09
   * - 57
     - 57
     - 46.79
     - 50.24
     - 62.42
   * - 58
     - 58
     - 45.15
     - 50.71
     - 63.24
   * - 59
     - 59
     - 42.55
     - 50.24
     - 62.42
   * - 60
     - 60
     - 40.29
     - 51.09
     - 63.14
   * - 61
     - 61
     - 45.11
     - 52.27
     - 63.25
   * - 62
     - 62
     - 46.55
     - 50.77
     - 62.83
   * - 63
     - 63
     - 47.62
     - 51.74
     - 63.43
   * - 64
     - 64
     - 41.35
     - 51.2
     - 63.03
   * - 65
     - 65
     - 44.01
     - 50.42
     - 62.85
   * - 66
     - 66
     - 41.63
     - 49.44
     - 61.96
   * - 67
     - 67
     - 45.56
     - 51.36
     - 63.4
   * - 68
     - 68
     - 45.25
     - 51.61
     - 63.36
   * - 69
     - 69
     - 44.88
     - 51.21
     - 63.35
   * - 70
     - 70
     - 44.27
     - 51.09
     - 62.94
   * - 71
     - 71
     - 46.22
     - 50.55
     - 62.76
   * - 72
     - 72
     - 45.51
     - 51.2
     - 63.43
   * - 73
     - 73
     - 42.94
     - 51.99
     - 63.66
   * - 74
     - 74
     - 42.75
     - 51.74
     - 63.28
   * - 75
     - 75
     - 41.84
     - 50.52
     - 62.79
   * - 76
     - 76
     - 46.64
     - 50.84
     - 62.89
   * - 77
     - 77
     - 39.32
     - 51.49
     - 63.34
   * - 78
     - 78
     - 45.68
     - 50.89
     - 63.35
   * - 79
     - 79
     - 45.81
     - 50.6
     - 62.66
   * - 80
     - 80
     - 44.01
     - 50.99
     - 63.55
   * - 81
     - 81
     - 45.37
     - 50.19
     - 62.64
   * - 82
     - 82
     - 45.28
     - 50.75
     - 62.34
   * - 83
     - 83
     - 43.52
     - 51.3
     - 63.46
   * - 84
     - 84
     - 43.25
     - 49.83
     - 62.72
   * - 85
     - 85
     - 45.09
     - 51.62
     - 63.83
   * - 86
     - 86
     - 46.72
     - 50.9
     - 62.88
   * - 87
     - 87
     - 46.44
     - 50.46
     - 62.9
   * - 88
     - 88
     - 44.8
     - 51.95
     - 63.43
   * - 89
     - 89
     - 43.86
     - 51.28
     - 63.5
   * - 90
     - 90
     - 46.42
     - 49.61
     - 62.63
   * - 91
     - 91
     - 43.13
     - 51.38
     - 63.18
   * - 92
     - 92
     - 44.97
     - 50.91
     - 63.11
   * - 93
     - 93
     - 42.64
     - 51.08
     - 62.55
   * - 94
     - 94
     - 45.86
     - 51.61
     - 63.55
   * - 95
     - 95
     - 45.85
     - 51.64
     - 63.21
   * - 96
     - 96
     - 44.28
     - 51.34
     - 63.45
   * - 97
     - 97
     - 45.4
     - 50.98
     - 62.75
   * - 98
     - 98
     - 44.95
     - 51.34
     - 63.57
   * - 99
     - 99
     - 42.89
     - 50.66
     - 63.19
   * - 100
     - 100
     - 45.94
     - 51.32
     - 63.6
