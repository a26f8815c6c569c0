Model records
=============

These records were made with ``make model-records`` on commit 7be43f4. The model was fitted at each
corner by the model testbench (``signoff sim signoff/beico.toml model``) from block runs with the
extracted core, and each record below was then run on the fitted model with the receiver
termination (10 pF in parallel with 5 kOhm) and VREF fed through 1 kOhm. The transistor rows come
from ``signoff sim signoff/beico.toml gnd_ac`` and ``gnd_step`` in the same record run.

The model is a small-signal network around the operating point of the block runs, with the pair's
tanh slew limit, M2's cut-off, a clamp on G and a clamp of VOUT at the output range that the
second stage's G sweep gave. Its output range and large steps therefore follow those fitted limits
and not the transistors' own large-signal behaviour, and its VSS steps are the small-signal response
to a 50 mV step.

The least rejection of the model from 1 kHz to 1 GHz is 7.9 dB. The specification judges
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
     - 63.4
     - 59.4
     - 80.1
     - 62.1
     - 61.7
   * - at 1 MHz
     - 47.2
     - 46.3
     - 47.4
     - 47.4
     - 46.6
   * - at 10 MHz
     - 25.1
     - 23.6
     - 23.5
     - 26.4
     - 25.9
   * - at 100 MHz
     - 10.7
     - 13.9
     - 10.8
     - 10.0
     - 8.6
   * - at 1 GHz
     - 24.8
     - 27.8
     - 25.6
     - 23.9
     - 22.8
   * - least, 1 kHz to 1 GHz
     - 9.7
     - 11.4
     - 9.8
     - 9.1
     - 7.9
   * - where the least lies (MHz)
     - 63
     - 50
     - 63
     - 71
     - 71
   * - transistors at 1 MHz (gnd_ac)
     - 47.8
     - 46.7
     - 48.1
     - 48.0
     - 47.2
   * - transistors at 10 MHz (gnd_ac)
     - 25.2
     - 23.5
     - 23.5
     - 26.6
     - 26.2
   * - model agreement at 1 MHz (model bench)
     - 0.60
     - 0.45
     - 0.63
     - 0.66
     - 0.64

.. list-table:: VSS steps of 50 mV with 200 ps edges, peak on VOUT (mV)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - model
     - 10.0
     - 7.9
     - 10.4
     - 9.8
     - 11.4
   * - transistors (gnd_step)
     - 10.4
     - 8.3
     - 10.9
     - 10.2
     - 12.0

.. list-table:: Large VREF steps on the model (VREF 0.2 to 0.45 V and 0.45 to 0.25 V)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - slew, rising (V/us)
     - 39.1
     - 19.4
     - 33.1
     - 41.7
     - 49.4
   * - slew, falling (V/us)
     - 33.3
     - 24.2
     - 27.8
     - 40.4
     - 41.5
   * - 1 % settling, rising (ns)
     - 35
     - 143
     - 44
     - 29
     - 27
   * - 1 % settling, falling (ns)
     - 38
     - 49
     - 47
     - 29
     - 29

.. list-table:: Output range of the model, VOUT within 12 mV of 2 VREF on a VREF sweep (V)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - lowest VOUT
     - 0.021
     - 0.016
     - 0.052
     - 0.018
     - 0.072
   * - highest VOUT
     - 1.174
     - 1.028
     - 1.063
     - 1.290
     - 1.311
