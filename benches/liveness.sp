* BEICO liveness check
* Every testbench includes this file before its own control block. ngspice runs the control blocks in
* order, so the functions below are defined before the testbench uses them.

.control
* test a waveform over a settled interval
* Samples outside the interval (outside = 1) are pushed 10 units away, so vecmin and vecmax see only it.
define settled_within(value, low, high, outside) (vecmin(value + 10 * outside) gt low) and (vecmax(value - 10 * outside) lt high)

* windows over a settled interval
* VOUT within window of 2 VREF, the reference current from 4 to 25 uA and the M2 current from 150 uA
* to 2.5 mA. The current windows span the five corners and the crossings with room for mismatch.
define alive_window(error, reference, m2, outside, window) settled_within(error, -window, window, outside) and settled_within(reference, 4u, 25u, outside) and settled_within(m2, 150u, 2.5m, outside)
define alive(error, reference, m2, outside) alive_window(error, reference, m2, outside, 12m)

* mismatch moves VOUT by design, so the offset testbench allows 60 mV
define alive_mismatch(error, reference, m2, outside) alive_window(error, reference, m2, outside, 60m)

* with VOUT at 0.8 V the load and divider take 50 uA more, so M2 may fall to 100 uA
define alive_high(error, reference, m2, outside) settled_within(error, -12m, 12m, outside) and settled_within(reference, 4u, 25u, outside) and settled_within(m2, 100u, 2.5m, outside)

* windows at an operating point
define alive_op_window(error, reference, m2, window) (abs(error) lt window) and (reference gt 4u) and (reference lt 25u) and (m2 gt 150u) and (m2 lt 2.5m)
define alive_op(error, reference, m2) alive_op_window(error, reference, m2, 12m)
.endc
