Datasheet records
=================

BEICO holds VOUT at twice VREF (0.6 V) from VDD, driving 10 pF in parallel with 5 kOhm to
VSSQ, with VREF fed through 1 kOhm from 0.3 V. The tables below are its datasheet figures from
transistors, written by tools/datasheet_records.py (``make datasheet-records``) on commit 7be43f4.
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
     - 402.8
     - 50.23
     - 32.73
     - 204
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
     - 42.63
     - 23.27
   * - ss_cold
     - 43.09
     - 23.4
   * - ss_hot
     - 40.39
     - 21.59
   * - ff_cold
     - 44.02
     - 24.36
   * - ff_hot
     - 42.78
     - 23.37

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
     - 1.428
     - 0.4279
     - 53.52
   * - tt, 10 us
     - 6.748
     - -3.252
     - 47.11
   * - tt, 1000 us
     - 561.9
     - -438.1
     - 26.22
   * - ss_cold, 1 us
     - 1.85
     - 0.8497
     - 47.2
   * - ss_cold, 10 us
     - 8.561
     - -1.439
     - 44.65
   * - ss_cold, 1000 us
     - 668.8
     - -331.2
     - 85.4
   * - ss_hot, 1 us
     - 2.001
     - 1.001
     - 48.33
   * - ss_hot, 10 us
     - 8.758
     - -1.242
     - 47.85
   * - ss_hot, 1000 us
     - 656.1
     - -343.9
     - 12.54
   * - ff_cold, 1 us
     - 1.103
     - 0.1027
     - 56.02
   * - ff_cold, 10 us
     - 5.865
     - -4.135
     - 42.81
   * - ff_cold, 1000 us
     - 485.1
     - -514.9
     - 16.47
   * - ff_hot, 1 us
     - 1.587
     - 0.5873
     - 30.45
   * - ff_hot, 10 us
     - 6.29
     - -3.71
     - 24.38
   * - ff_hot, 1000 us
     - 505.1
     - -494.9
     - 6.311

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
     - 0.8476
     - 4.063
     - 8.476
     - 1.159
   * - ss_cold
     - 0.4185
     - 3.47
     - 4.185
     - 1.045
   * - ss_hot
     - 1.055
     - 3.686
     - 10.55
     - 1.043
   * - ff_cold
     - 0.7814
     - 4.19
     - 7.814
     - 1.278
   * - ff_hot
     - 1.716
     - 4.844
     - 17.16
     - 1.272

Misses
------

Every figure above was printed, and none misses a row.
