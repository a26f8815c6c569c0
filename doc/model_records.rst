Model records
=============

These records were made with ``make model-records`` on commit cd40e37. The model was fitted at each
corner by the model testbench (``signoff sim signoff/beico.toml model``) from block runs with the
extracted core, and each record below was then run on the fitted model with the receiver
termination (10 pF in parallel with 5 kOhm) and VREF fed through 1 kOhm. The transistor rows come
from ``signoff sim signoff/beico.toml gnd_ac`` and ``gnd_step`` in the same record run.

The model is a small-signal network around the operating point of the block runs, with the pair's
tanh slew limit, M2's cut-off, a clamp on G and a clamp of VOUT at the output range that the
second stage's G sweep gave. Its output range and large steps therefore follow those fitted limits
and not the transistors' own large-signal behaviour, and its VSS steps are the small-signal response
to a 50 mV step.

The least rejection of the model from 1 kHz to 1 GHz is 9.0 dB. The specification judges
ground rejection at 1 MHz (at least 36 dB) and, as a stretch row, at 10 MHz (at least 20 dB),
and sets no limit at other frequencies.

.. list-table:: Ground rejection of the model (dB), VSS to VOUT
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - at 1 kHz
     - 49.2
     - 49.4
     - 50.5
     - 48.1
     - 57.6
   * - at 1 MHz
     - 49.7
     - 50.3
     - 52.5
     - 48.0
     - 50.2
   * - at 10 MHz
     - 26.9
     - 24.7
     - 24.4
     - 29.3
     - 27.9
   * - at 100 MHz
     - 12.4
     - 14.8
     - 12.3
     - 12.0
     - 9.9
   * - at 1 GHz
     - 23.3
     - 25.7
     - 23.9
     - 22.6
     - 21.1
   * - least, 1 kHz to 1 GHz
     - 11.3
     - 13.0
     - 11.2
     - 10.8
     - 9.0
   * - where the least lies (MHz)
     - 56
     - 50
     - 56
     - 63
     - 71
   * - transistors at 1 MHz (gnd_ac)
     - 50.1
     - 51.0
     - 53.3
     - 48.3
     - 50.8
   * - transistors at 10 MHz (gnd_ac)
     - 26.8
     - 24.6
     - 24.3
     - 29.3
     - 27.9
   * - model agreement at 1 MHz (model bench)
     - 0.45
     - 0.62
     - 0.79
     - 0.32
     - 0.59

.. list-table:: VSS steps of 50 mV with 200 ps edges, peak on VOUT (mV)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - model
     - 8.7
     - 7.3
     - 9.3
     - 8.5
     - 10.7
   * - transistors (gnd_step)
     - 9.4
     - 7.9
     - 10.1
     - 9.2
     - 12.3

.. list-table:: Large VREF steps on the model (VREF 0.2 to 0.45 V and 0.45 to 0.25 V)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - slew, rising (V/us)
     - 40.9
     - 22.3
     - 41.0
     - 41.7
     - 63.1
   * - slew, falling (V/us)
     - 41.9
     - 30.5
     - 34.8
     - 50.8
     - 52.8
   * - 1 % settling, rising (ns)
     - 28
     - 91
     - 18
     - 39
     - 20
   * - 1 % settling, falling (ns)
     - 24
     - 27
     - 18
     - 21
     - 20

.. list-table:: Output range of the model, VOUT within 12 mV of 2 VREF on a VREF sweep (V)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - lowest VOUT
     - 0.020
     - 0.019
     - 0.040
     - 0.018
     - 0.041
   * - highest VOUT
     - 1.160
     - 1.021
     - 1.046
     - 1.276
     - 1.293
