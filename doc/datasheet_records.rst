Datasheet records
=================

BEICO holds VOUT at twice VREF (0.6 V) from VDD, driving 10 pF in parallel with 5 kOhm to
VSSQ, with VREF fed through 1 kOhm from 0.3 V. The tables below are its datasheet figures from
transistors, written by tools/datasheet_records.py (``make datasheet-records``) on commit cd40e37.
Each comes from ``signoff sim signoff/datasheet.toml BENCH --corner CORNER``, with beico_core
extracted (parasitics "c") and beico_ref, beico_stage2 and beico_divider from their schematics.
Every bench proves that the buffer is alive before it prints a figure, and a figure that a run
did not print is shown as missed.

Output noise
------------

The noise is taken from ``.noise`` at the operating point, checked against the
transient-settled one, with the reference's 1 kOhm and the 5 kOhm termination noiseless.
The noise bench is run at tt only. The last column checks that rppd makes thermal noise:
a lone rppd unit's density at 10 kHz over 4kTR, which must lie within 5 % of 1.

Made with ``signoff sim signoff/datasheet.toml noise --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - corner
     - 1 kHz (nV/rtHz)
     - 100 kHz (nV/rtHz)
     - 1 MHz (nV/rtHz)
     - 1 kHz to 100 MHz (uV rms)
     - rppd density / 4kTR
   * - tt
     - 595.6
     - 66.24
     - 34.7
     - 226.3
     - 1

Supply rejection
----------------

VDD alone carries the AC drive, with VSS held at VSSQ, and the operating point of the AC
run is checked as in the ground-rejection bench.

Made with ``signoff sim signoff/datasheet.toml vdd_ac --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - corner
     - 1 MHz (dB)
     - 10 MHz (dB)
   * - tt
     - 48.52
     - 27.97
   * - ss_cold
     - 51.48
     - 29.51
   * - ss_hot
     - 45.28
     - 25.29
   * - ff_cold
     - 50.1
     - 29.5
   * - ff_hot
     - 47.16
     - 27.38

Start-up on supply ramps
------------------------

VDD ramps from 0 to its corner value over 1 us, 10 us and 1 ms. Settling is the time until
VOUT stays within 1 % of its value 30 us after the ramp, counted from time 0 and from the
end of the ramp. A negative time from the end of the ramp means that VOUT settles while
VDD is still rising. The start-up row of signoff/datasheet.toml holds the time from 0 to
15 us on the 1 us and 10 us ramps. The 1 ms ramp runs the same deck as the bench
slow_ramp, which no row judges. Each run writes VDD and VOUT to ramps.dat in its folder
under build/signoff/datasheet.records/ramps/ and build/signoff/datasheet.records/slow_ramp/.

Made with ``signoff sim signoff/datasheet.toml ramps --corner CORNER --at ramp_us=1,10`` and ``signoff sim signoff/datasheet.toml slow_ramp --corner CORNER --at ramp_us=1000``.

.. list-table::
   :header-rows: 1

   * - corner, ramp
     - settling from 0 (us)
     - settling from ramp end (us)
     - overshoot (mV)
   * - tt, 1 us
     - 1.07
     - 0.07026
     - 115
   * - tt, 10 us
     - 5.799
     - -4.201
     - 48.92
   * - tt, 1000 us
     - 514.2
     - -485.8
     - 4.992
   * - ss_cold, 1 us
     - 1.343
     - 0.3426
     - 137.8
   * - ss_cold, 10 us
     - 7.437
     - -2.563
     - 91.84
   * - ss_cold, 1000 us
     - 608.8
     - -391.2
     - 20.34
   * - ss_hot, 1 us
     - 1.34
     - 0.3402
     - 65.54
   * - ss_hot, 10 us
     - 7.232
     - -2.768
     - 71.4
   * - ss_hot, 1000 us
     - 645.7
     - -354.3
     - 7.8
   * - ff_cold, 1 us
     - 0.8889
     - -0.1111
     - 143.7
   * - ff_cold, 10 us
     - 5.163
     - -4.837
     - 43.17
   * - ff_cold, 1000 us
     - 468
     - -532
     - 1.871
   * - ff_hot, 1 us
     - 1.031
     - 0.03095
     - 77.83
   * - ff_hot, 10 us
     - 5.265
     - -4.735
     - 15.06
   * - ff_hot, 1000 us
     - 465.7
     - -534.3
     - 5.612

Output short-circuit current
----------------------------

VOUT is shorted through 10 Ohm to VSSQ and, in a second run, to VDD, 20 us after power-up.
The current is read 10 us later, when it has held within 1 % over the last 2 us.

Made with ``signoff sim signoff/datasheet.toml short --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - corner
     - to VSSQ, sourced (mA)
     - to VDD, sunk (mA)
     - VOUT to VSSQ (mV)
     - VOUT to VDD (V)
   * - tt
     - 0.7049
     - 4.206
     - 7.049
     - 1.158
   * - ss_cold
     - 0.4314
     - 3.385
     - 4.314
     - 1.046
   * - ss_hot
     - 0.8017
     - 3.923
     - 8.017
     - 1.041
   * - ff_cold
     - 0.6931
     - 4.229
     - 6.931
     - 1.278
   * - ff_hot
     - 1.225
     - 5.335
     - 12.25
     - 1.267

Misses
------

Every figure above was printed, and none misses a row.
