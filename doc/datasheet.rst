BEICO datasheet
===============

BEICO holds a receiver's termination midpoint at 0.6 V, twice a 0.3 V reference, from the 1.2 V
core supply of IHP SG13G2. You place it beside the receiver, with its output on the midpoint of the
termination (10 pF in parallel with 5 kOhm to the quiet ground VSSQ), its reference input on your
0.3 V reference and its own ground VSS on the ground that it shares with the clock-and-data-recovery
logic. VSS may bounce. BEICO is built so that the bounce does not reach VOUT: the cascode gate of its
first stage is biased from VSSQ, so the compensation node follows the quiet ground while the gate of
its output device follows VSS.

The buffer is a PMOS input pair with a wide-swing cascoded NMOS mirror, a cascoded class-A NMOS
output stage with a PMOS current-source load, and a matched rppd divider that feeds VOUT / 2 back to
the pair. The compensation capacitor runs from VOUT to the source of the output-side cascode.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 1.2 V core supply
   * - VSS
     - ground
     - the buffer's own ground, shared with logic; every NMOS body and substrate tie is on VSS
   * - VSSQ
     - ground
     - quiet ground of the load, the divider and the cascode bias; a metal net with no substrate tie
   * - VREF
     - input
     - reference, 0.3 V nominal; a gate input with no DC current
   * - VOUT
     - output
     - 2 VREF into the termination
   * - VSENSE
     - input
     - Kelvin sense of the divider; join it to VOUT at the load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - VDD
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 125 C
   * - VREF
     - 0.3 V, fed through up to 1 kOhm
   * - load on VOUT
     - 10 pF in parallel with 5 kOhm to VSSQ
   * - VSS against VSSQ
     - held within 50 mV either way, with bounce on top
   * - process
     - the kit's tt, ss, ff, sf and fs devices with typical, wcs and bcs passives

The five corners of the results are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives),
ss_hot (1.08 V, 125 C, wcs), ff_cold (1.32 V, -40 C, bcs) and ff_hot (1.32 V, 125 C, bcs).

Results
-------

Each figure names its netlist and its run. "Extracted" means that beico_core, the only drawn
block, is simulated from its extracted netlist (parasitics "c") while beico_ref, beico_stage2 and
beico_divider come from their schematics with the wire-load estimates of spice/beico.spice.
"Model" means the Verilog-A model, fitted at the same corner. Typical is tt; minimum and maximum
are over the five corners.

Runs:

* A: ``signoff run signoff/beico.toml`` on commit 55f1f48 (SIGNOFF PASS).
* B: ``make datasheet-records`` on commit cd40e37, recorded in doc/datasheet_records.rst.
* C: ``make model-records`` on commit cd40e37, recorded in doc/model_records.rst.
* D: ``make crossings`` on commit 0eeddcb, recorded in doc/crossings.rst.
* E: ``make offset300`` on commit 0eeddcb, recorded in doc/offset300.rst.
* F: ``signoff run signoff/beico_core.toml`` on commit e179f25.

.. list-table:: Rows of the specification and the project's own rows
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - min
     - max
     - netlist, run
   * - ground rejection, 1 MHz (dB)
     - at least 36
     - 50.1
     - 51.0
     - 53.3
     - 48.3
     - 50.8
     - 48.3
     - 53.3
     - extracted, A
   * - DC loop gain (dB)
     - at least 45
     - 56.1
     - 54.8
     - 53.1
     - 57.3
     - 53.9
     - 53.1
     - 57.3
     - extracted, A
   * - phase margin, worse of both cuts (deg)
     - at least 55
     - 63.9
     - 66.5
     - 68.1
     - 58.4
     - 58.4
     - 58.4
     - 68.1
     - extracted, A
   * - loop unity-gain frequency (MHz)
     - at least 20
     - 31.4
     - 24.0
     - 26.0
     - 38.2
     - 39.7
     - 24.0
     - 39.7
     - extracted, A
   * - VSS step of 50 mV in 200 ps, peak on VOUT (mV)
     - at most 15
     - 9.4
     - 7.9
     - 10.1
     - 9.2
     - 12.3
     - 7.9
     - 12.3
     - extracted, A
   * - offset sigma, 30 samples (mV)
     - at most 3
     - 2.51
     - 2.57
     - 2.25
     - 2.68
     - 2.21
     - 2.21
     - 2.68
     - extracted, schematic mismatch, A
   * - power (mW)
     - at most 1.5 at tt
     - 0.99
     -
     -
     -
     -
     -
     -
     - extracted, A
   * - start-up settling, 10 us ramp (us)
     - at most 15
     - 5.8
     - 7.4
     - 7.2
     - 5.2
     - 5.3
     - 5.2
     - 7.4
     - extracted, A
   * - output error VOUT - 2 VREF (mV)
     - at most 5 at tt, 12 elsewhere
     - 1.55
     - 1.68
     - 1.01
     - 1.84
     - 0.38
     - 0.38
     - 1.84
     - extracted, A
   * - model against transistors, rejection at 1 MHz (dB)
     - at most 3
     - 0.45
     - 0.62
     - 0.79
     - 0.32
     - 0.59
     - 0.32
     - 0.79
     - model and extracted, A
   * - ground rejection, 10 MHz (dB), stretch
     - at least 20
     - 26.8
     - 24.6
     - 24.3
     - 29.3
     - 27.9
     - 24.3
     - 29.3
     - extracted, A
   * - 0.1 % settling of a 200 mV step (ns), stretch
     - at most 150
     - 43
     - 165 (missed)
     - 47
     - 48
     - 45
     - 43
     - 165
     - extracted, A
   * - loop gain of the model (dB)
     - at least 45
     - 56.0
     - 54.7
     - 52.9
     - 57.1
     - 53.3
     - 52.9
     - 57.1
     - model, A
   * - phase margin of the model, VSENSE cut (deg)
     - at least 55
     - 64.3
     - 67.2
     - 69.3
     - 58.3
     - 59.0
     - 58.3
     - 69.3
     - model, A
   * - unity-gain frequency of the model (MHz)
     - at least 20
     - 33.7
     - 26.0
     - 28.1
     - 40.7
     - 41.0
     - 26.0
     - 41.0
     - model, A

The stretch rows gate nothing. The settling stretch row is missed at ss_cold; see the pending list
in signoff/pending.

Ground bounce with VSS held off VSSQ
------------------------------------

A lasting offset between the two grounds is a normal working condition. With VSS held 50 mV
below and above VSSQ (run A, extracted):

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - loop gain, -50 / +50 mV (dB)
     - at least 45
     - 57.5 / 54.2
     - 56.2 / 53.0
     - 54.9 / 50.1
     - 58.6 / 55.6
     - 54.6 / 51.1
   * - rejection at 1 MHz, -50 / +50 mV (dB)
     - at least 36
     - 53.4 / 45.7
     - 52.4 / 48.1
     - 54.9 / 46.1
     - 50.9 / 45.0
     - 48.8 / 43.4

Across the process crossings outside the five corners (sf and fs at 1.2 V and 27 C and at 1.08 V
and 125 C, ff with bcs passives, ss with wcs passives at 1.32 V and -40 C, ss with bcs and ff with
wcs passives at 1.08 V and 125 C), each at -50, 0 and +50 mV of VSS, every row holds (run D). The
worst case is sf at 1.08 V and 125 C with VSS 50 mV above VSSQ: 46.2 dB of loop gain and 39.6 dB
of rejection at 1 MHz.

Over 300 mismatch samples the offset sigma is 2.19 mV at tt and 2.32 mV at ff_cold (run E), inside
the 3 mV row and above the design plan's 1.8 mV budget.

Ground rejection against frequency
----------------------------------

.. image:: plots/ground_rejection.png

Rejection is flat at 48 to 58 dB up to about 1 MHz and falls above it, to its least value of 9.0 to
13.0 dB between 50 and 71 MHz (model, run C). The curves are the Verilog-A model at each corner and
the dots the transistors (run C). Bounce with most of its energy above 10 MHz is therefore
attenuated by as little as 9 dB. The step response below shows how a fast edge reaches VOUT.

.. image:: plots/vss_step.png

The model's peaks on 50 mV steps with 200 ps edges are 7.3 to 10.7 mV against 7.9 to 12.3 mV for
the transistors (run C).

Loop gain
---------

.. image:: plots/loop_gain.png

Loop gain and phase of the transistors at tt and ff_hot, at the cut between VOUT and VSENSE and at
the cut at G, which opens the inner compensation loop as well (run A).

Supply rejection
----------------

VDD to VOUT rejection is 48.5 dB at 1 MHz at tt and 45.3 to 51.5 dB over the five corners; at
10 MHz it is 25.3 to 29.5 dB (extracted, run B).

Output noise
------------

The output noise is an estimate from ngspice's ``.noise`` at the tt operating point (extracted,
run B), with the reference's 1 kOhm feed and the termination made noiseless so that it is the
buffer's own. It was not simulated at the other corners. The testbench checks that the kit's rppd
makes thermal noise (a lone unit gives 1.000 of 4kTR).

.. list-table::
   :header-rows: 1

   * - at
     - 1 kHz
     - 100 kHz
     - 1 MHz
     - 1 kHz to 100 MHz
   * - output noise, tt
     - 596 nV/rtHz
     - 66 nV/rtHz
     - 35 nV/rtHz
     - 226 uV rms

The density falls nearly as 1/f from 1 kHz to 100 kHz, so flicker noise sets the low band. If you
add capacitance at the termination midpoint to filter it, check the loop again: its stability is
shown with the specified 10 pF only.

Start-up
--------

.. image:: plots/startup.png

BEICO has a self-biased reference with a start-up circuit. On a supply ramp from 0 V, VOUT settles
to within 1 % of its final value (extracted, run B):

.. list-table::
   :header-rows: 1

   * - ramp
     - settled after (us, from 0)
     - overshoot above the final value (mV)
   * - 1 us
     - 0.89 to 1.34
     - 66 to 144
   * - 10 us
     - 5.2 to 7.4
     - 15 to 92
   * - 1 ms
     - 466 to 646, while VDD is still rising
     - 1.9 to 20

On fast ramps VOUT overshoots by up to 144 mV before the loop takes hold. If your receiver's inputs
cannot take about 0.75 V during power-up, ramp VDD over 10 us or more.

Output short circuit
--------------------

With VOUT shorted to VSSQ through 10 Ohm, BEICO sources its class-A load current, 0.43 to 1.23 mA
(0.70 mA at tt). Shorted to VDD, it sinks 3.4 to 5.3 mA (4.2 mA at tt). Both currents are read
10 us after the short is applied, when they have held within 1 % for 2 us (extracted, run B).
Their effect on the devices' reliability was not simulated.

Layout
------

.. image:: beico_core.png

beico_core, the input pair, the mirror, the bias and Cc, is drawn with the kit's PCells in a
bounding box of 9546 um2, with zero DRC errors and an LVS match (run F). VSSQ reaches only the NCAS
diode's source and the decoupling capacitor and has no substrate tie. beico_ref, beico_stage2 and
beico_divider are not drawn yet, and their figures above come from their schematics with wire-load
estimates.

The Verilog-A model
-------------------

model/beico.va is the view for system simulation. It has BEICO's pins and carries the pair's
transconductance with its tanh slew limit, the G node's conductance and capacitance, the cascode's
current-buffer path with its body and drain terms to VSS, the NCAS diode's body term, the mirror's
output conductance on both sides, the output stage, Cc, the divider and the input offset. Compile
it with ``make model`` (OpenVAF), load build/model/beico.osdi with ``pre_osdi`` and instantiate it
as ``N1 VDD VSS VSSQ VREF VOUT VSENSE beico_model`` with a ``.model beico_model beico`` card.
The model testbench (``signoff sim signoff/beico.toml model --corner CORNER``) writes the fitted
card for a corner into model_parameters.txt in its run folder.

The model's own figures at the five corners (run A and C):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ground rejection at 1 MHz (dB)
     - 49.7
     - 50.3
     - 52.5
     - 48.0
     - 50.2
   * - slew, smaller of rising and falling (V/us)
     - 40.8
     - 22.3
     - 34.7
     - 41.8
     - 52.6
   * - output error VOUT - 2 VREF (mV)
     - 1.55
     - 1.68
     - 1.02
     - 1.84
     - 0.39
   * - output range, tracking 2 VREF within 12 mV (V)
     - 0.020 to 1.160
     - 0.019 to 1.021
     - 0.040 to 1.046
     - 0.018 to 1.276
     - 0.041 to 1.293

The model is a small-signal network around BEICO's operating point with three large-signal
limits: the pair's slew limit, M2's cut-off and a clamp of VOUT at the range that the output
stage reached in its own block run. Use it for small signals, ground and supply disturbances and
steps of up to a few hundred millivolts. It does not model start-up, noise or mismatch. The fit
drives no VDD, so the model's VDD terms are not fitted and its supply rejection is not a figure to
rely on.

Limits of use
-------------

* BEICO rejects bounce on VSS only. The load, the divider and the cascode bias return to VSSQ,
  and bounce there is not rejected, so keep VSSQ quiet.
* Keep VSS within 50 mV of VSSQ on average. The rows are judged with VSS held at those offsets and
  no further, and the stage-1 devices already have little saturation margin there (signoff/pending
  lists the headroom margins).
* Join VSENSE to VOUT at the load end of the wire. FB, behind VSENSE, is the node most sensitive
  to added capacitance.
* The loop is specified for 10 pF in parallel with 5 kOhm. The class-A output stage sources at most
  0.43 mA at ss_cold (its short-circuit current), so a heavier resistive load is not supported.
* A 200 mV VREF step settles to 0.1 % within 150 ns at four corners and takes 165 ns at ss_cold.
* The noise figures are estimates at tt only.
