Load range
==========

Written by tools/load_range.py (``make load-range``) on commit 4afb6b3 with uncommitted changes to its inputs, from ``signoff sim signoff/beico.toml
loop --corner CORNER --samples 0 --at cload=LOAD``, extracted core, VSS at VSSQ.

The load is cload in parallel with 5 kOhm from VOUT to VSSQ, and the phase margin is the loop
testbench's phase_margin_deg, the worse of the VSENSE and G cuts. Each corner runs a grid from
2.5 to 40 pF in 2.5 pF steps and then bisects to 0.25 pF between the last load
that holds 55 deg and the first that misses it. A corner's range starts at the smallest grid
load, so a margin that recovers above a miss does not extend it.

.. list-table::
   :header-rows: 1

   * - corner
     - largest load holding 55 deg (pF)
     - first load missing it (pF)
     - margin at 10 pF (deg)
   * - tt
     - 20.16
     - 20.31
     - 64.82
   * - ss_cold
     - 17.97
     - 18.12
     - 62.52
   * - ss_hot
     - 25.47
     - 25.62
     - 67.35
   * - ff_cold
     - 15.78
     - 15.94
     - 62.28
   * - ff_hot
     - 17.66
     - 17.81
     - 63.23

Points run
----------

.. list-table::
   :header-rows: 1

   * - corner
     - load (pF)
     - phase margin (deg)
   * - tt
     - 2.5
     - 68.74
   * - tt
     - 5
     - 70.04
   * - tt
     - 7.5
     - 67.79
   * - tt
     - 10
     - 64.82
   * - tt
     - 12.5
     - 61.98
   * - tt
     - 15
     - 59.41
   * - tt
     - 17.5
     - 57.14
   * - tt
     - 20
     - 55.13
   * - tt
     - 20.15625
     - 55.01
   * - tt
     - 20.3125
     - 54.89 (missed)
   * - tt
     - 20.625
     - 54.66 (missed)
   * - tt
     - 21.25
     - 54.2 (missed)
   * - tt
     - 22.5
     - 53.34 (missed)
   * - tt
     - 25
     - 51.73 (missed)
   * - tt
     - 27.5
     - 50.3 (missed)
   * - tt
     - 30
     - 49 (missed)
   * - tt
     - 32.5
     - 47.81 (missed)
   * - tt
     - 35
     - 46.73 (missed)
   * - tt
     - 37.5
     - 45.72 (missed)
   * - tt
     - 40
     - 44.81 (missed)
   * - ss_cold
     - 2.5
     - 72.04
   * - ss_cold
     - 5
     - 69.22
   * - ss_cold
     - 7.5
     - 65.69
   * - ss_cold
     - 10
     - 62.52
   * - ss_cold
     - 12.5
     - 59.77
   * - ss_cold
     - 15
     - 57.42
   * - ss_cold
     - 17.5
     - 55.38
   * - ss_cold
     - 17.8125
     - 55.14
   * - ss_cold
     - 17.96875
     - 55.03
   * - ss_cold
     - 18.125
     - 54.91 (missed)
   * - ss_cold
     - 18.75
     - 54.46 (missed)
   * - ss_cold
     - 20
     - 53.6 (missed)
   * - ss_cold
     - 22.5
     - 52.02 (missed)
   * - ss_cold
     - 25
     - 50.61 (missed)
   * - ss_cold
     - 27.5
     - 49.34 (missed)
   * - ss_cold
     - 30
     - 48.19 (missed)
   * - ss_cold
     - 32.5
     - 47.13 (missed)
   * - ss_cold
     - 35
     - 46.17 (missed)
   * - ss_cold
     - 37.5
     - 45.27 (missed)
   * - ss_cold
     - 40
     - 44.44 (missed)
   * - ss_hot
     - 2.5
     - 68.34
   * - ss_hot
     - 5
     - 71
   * - ss_hot
     - 7.5
     - 69.71
   * - ss_hot
     - 10
     - 67.35
   * - ss_hot
     - 12.5
     - 64.87
   * - ss_hot
     - 15
     - 62.55
   * - ss_hot
     - 17.5
     - 60.44
   * - ss_hot
     - 20
     - 58.55
   * - ss_hot
     - 22.5
     - 56.85
   * - ss_hot
     - 25
     - 55.33
   * - ss_hot
     - 25.3125
     - 55.15
   * - ss_hot
     - 25.46875
     - 55.06
   * - ss_hot
     - 25.625
     - 54.97 (missed)
   * - ss_hot
     - 26.25
     - 54.62 (missed)
   * - ss_hot
     - 27.5
     - 53.94 (missed)
   * - ss_hot
     - 30
     - 52.69 (missed)
   * - ss_hot
     - 32.5
     - 51.54 (missed)
   * - ss_hot
     - 35
     - 50.5 (missed)
   * - ss_hot
     - 37.5
     - 49.52 (missed)
   * - ss_hot
     - 40
     - 48.62 (missed)
   * - ff_cold
     - 2.5
     - 70.01
   * - ff_cold
     - 5
     - 69.62
   * - ff_cold
     - 7.5
     - 66.04
   * - ff_cold
     - 10
     - 62.28
   * - ff_cold
     - 12.5
     - 58.89
   * - ff_cold
     - 15
     - 55.96
   * - ff_cold
     - 15.625
     - 55.29
   * - ff_cold
     - 15.78125
     - 55.13
   * - ff_cold
     - 15.9375
     - 54.96 (missed)
   * - ff_cold
     - 16.25
     - 54.64 (missed)
   * - ff_cold
     - 17.5
     - 53.42 (missed)
   * - ff_cold
     - 20
     - 51.2 (missed)
   * - ff_cold
     - 22.5
     - 49.28 (missed)
   * - ff_cold
     - 25
     - 47.55 (missed)
   * - ff_cold
     - 27.5
     - 46.03 (missed)
   * - ff_cold
     - 30
     - 44.64 (missed)
   * - ff_cold
     - 32.5
     - 43.41 (missed)
   * - ff_cold
     - 35
     - 42.27 (missed)
   * - ff_cold
     - 37.5
     - 41.24 (missed)
   * - ff_cold
     - 40
     - 40.3 (missed)
   * - ff_hot
     - 2.5
     - 70.42
   * - ff_hot
     - 5
     - 70.25
   * - ff_hot
     - 7.5
     - 66.56
   * - ff_hot
     - 10
     - 63.23
   * - ff_hot
     - 12.5
     - 60.25
   * - ff_hot
     - 15
     - 57.61
   * - ff_hot
     - 17.5
     - 55.26
   * - ff_hot
     - 17.65625
     - 55.12
   * - ff_hot
     - 17.8125
     - 54.98 (missed)
   * - ff_hot
     - 18.125
     - 54.71 (missed)
   * - ff_hot
     - 18.75
     - 54.18 (missed)
   * - ff_hot
     - 20
     - 53.15 (missed)
   * - ff_hot
     - 22.5
     - 51.25 (missed)
   * - ff_hot
     - 25
     - 49.42 (missed)
   * - ff_hot
     - 27.5
     - 47.81 (missed)
   * - ff_hot
     - 30
     - 46.35 (missed)
   * - ff_hot
     - 32.5
     - 45.03 (missed)
   * - ff_hot
     - 35
     - 43.86 (missed)
   * - ff_hot
     - 37.5
     - 42.76 (missed)
   * - ff_hot
     - 40
     - 41.77 (missed)
