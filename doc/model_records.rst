Model records
=============

These records were made with ``make model-records`` on commit 69d24f4 with uncommitted changes to its inputs. The model was fitted at each
corner by the model testbench (``signoff sim signoff/beico.toml model``) from block runs with the
extracted core, and each record below was then run on the fitted model with the receiver
termination (10 pF in parallel with 5 kOhm) and VREF fed through 1 kOhm. The transistor rows come
from ``signoff sim signoff/beico.toml gnd_ac`` and ``gnd_step`` in the same record run.

The model is a small-signal network around the operating point of the block runs, with the pair's
tanh slew limit, M2's cut-off, a clamp on G and a clamp of VOUT at the output range that the
second stage's G sweep gave. Its output range and large steps therefore follow those fitted limits
and not the transistors' own large-signal behaviour, and its VSS steps are the small-signal response
to a 50 mV step.

The least rejection of the model from 1 kHz to 1 GHz is 8.6 dB. The specification judges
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
     - 67.5
     - 57.4
     - 79.7
     - 79.2
     - 66.9
   * - at 1 MHz
     - 48.6
     - 46.3
     - 47.4
     - 48.4
     - 47.7
   * - at 10 MHz
     - 25.6
     - 23.6
     - 23.7
     - 26.8
     - 26.2
   * - at 100 MHz
     - 11.0
     - 13.9
     - 11.0
     - 10.4
     - 9.0
   * - at 1 GHz
     - 24.2
     - 26.7
     - 25.0
     - 23.6
     - 22.9
   * - least, 1 kHz to 1 GHz
     - 10.3
     - 12.1
     - 10.4
     - 9.8
     - 8.6
   * - where the least lies (MHz)
     - 71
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
     - 0.81
     - 0.44
     - 0.65
     - 0.41
     - 0.44

.. list-table:: VSS steps of 50 mV with 200 ps edges, peak on VOUT (mV)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - model
     - 9.7
     - 7.9
     - 10.2
     - 9.5
     - 11.1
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
     - 41.5
     - 20.1
     - 36.1
     - 43.3
     - 54.6
   * - slew, falling (V/us)
     - 35.9
     - 25.1
     - 31.0
     - 43.3
     - 46.1
   * - 1 % settling, rising (ns)
     - 31
     - 154
     - 38
     - 24
     - 19
   * - 1 % settling, falling (ns)
     - 33
     - 43
     - 41
     - 25
     - 24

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
     - 0.016
     - 0.059
     - 0.017
     - 0.070
   * - highest VOUT
     - 1.174
     - 1.027
     - 1.062
     - 1.289
     - 1.313
