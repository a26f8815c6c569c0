BEICO datasheet
===============

BEICO holds a receiver's termination midpoint at 0.6 V, twice a 0.3 V reference, from the 1.2 V
core supply of IHP SG13G2. You place it beside the receiver, with its output on the midpoint of the
termination (10 pF in parallel with 5 kOhm to the quiet ground VSSQ), its reference input on your
0.3 V reference and its own ground VSS on the ground that it shares with the clock-and-data-recovery
logic. VSS may bounce. BEICO is built so that the bounce does not reach VOUT: the cascode gate of its
first stage is biased from VSSQ, so the compensation node follows the quiet ground while the gate of
its output device follows VSS.

The buffer is a PMOS input pair with a wide-swing cascoded NMOS mirror, whose lower devices take
their gates from the diode node through a level shift, a cascoded class-A NMOS output stage with a
PMOS current-source load, and a matched rppd divider that feeds VOUT / 2 back to the pair. The compensation capacitor runs from VOUT to the source of the output-side cascode.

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

* A: ``signoff run signoff/beico.toml`` in ``.ci/run`` on a clean clone of commit 93ad9b0 (SIGNOFF PASS).
* B: ``make datasheet-records`` on commit 7be43f4, recorded in doc/datasheet_records.rst.
* C: ``make model-records`` on the model as committed (run J's), recorded in doc/model_records.rst.
* D: ``make crossings`` on commit 4afb6b3, recorded in doc/crossings.rst.
* E: ``make offset300`` on commit 4afb6b3, recorded in doc/offset300.rst.
* F: ``signoff run signoff/beico_core.toml`` in the same ``.ci/run`` as A (SIGNOFF PASS).
* G: ``signoff run signoff/crossings.toml`` in the same ``.ci/run`` as A (SIGNOFF PASS).
* H: ``make load-range`` on commit 4afb6b3, recorded in doc/load_range.rst.
* I: ``make draws-ff-hot`` on commit 4afb6b3, recorded in doc/draws_ff_hot.rst.
* J: ``signoff sim signoff/beico.toml model`` at the five corners on 2026-12-25, on the model as
  committed, fitted from the block responses alone. Run A used the model before that revision.
* K: ``signoff sim signoff/beico.toml settle`` at ss_hot and ff_hot and ``gnd_step`` at ff_hot on
  2026-12-26, on an uncommitted copy of commit 0a925b8 whose settle.sp steps VREF down from 0.35 to
  0.25 V and whose gnd_step.sp returns VDD's source to VSS instead of VSSQ (doc/design_notes.rst).

D, E and H ran with the tools' own uncommitted changes (how crossings.py reads signoff's exit code,
and the model fit's paths), which touch no netlist or bench. Commit 7be43f4 changed only the
largest transient step of three benches, which gave the same figures at tt, ss_cold and ff_hot.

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
     - 47.8
     - 46.7
     - 48.1
     - 48.0
     - 47.2
     - 46.7
     - 48.1
     - extracted, A
   * - DC loop gain (dB)
     - at least 45
     - 56.9
     - 55.4
     - 53.6
     - 58.3
     - 53.6
     - 53.6
     - 58.3
     - extracted, A
   * - phase margin, worse of both cuts (deg)
     - at least 55
     - 64.8
     - 62.5
     - 67.3
     - 62.3
     - 63.2
     - 62.3
     - 67.3
     - extracted, A
   * - loop unity-gain frequency (MHz)
     - at least 20
     - 31.9
     - 24.3
     - 26.7
     - 38.3
     - 38.7
     - 24.3
     - 38.7
     - extracted, A
   * - VSS step of 50 mV in 200 ps, VSS moved alone, peak on VOUT (mV)
     - at most 15
     - 10.4
     - 8.3
     - 10.9
     - 10.2
     - 12.0
     - 8.3
     - 12.0
     - extracted, A
   * - offset sigma, 30 samples (mV)
     - at most 3
     - 1.34
     - 1.30
     - 1.26
     - 1.41
     - 1.32
     - 1.26
     - 1.41
     - extracted, schematic mismatch, A
   * - power (mW)
     - at most 1.5 at tt
     - 1.17
     -
     -
     -
     -
     - 1.17
     - 1.17
     - extracted, A
   * - start-up settling, 10 us ramp (us)
     - at most 15
     - 6.7
     - 8.6
     - 8.8
     - 5.9
     - 6.3
     - 5.9
     - 8.8
     - extracted, A
   * - output error VOUT - 2 VREF (mV)
     - at most 5 at tt, 12 elsewhere
     - 1.07
     - 0.50
     - 1.58
     - 0.89
     - 1.74
     - 0.50
     - 1.74
     - extracted, A
   * - model against transistors, rejection at 1 MHz (dB)
     - at most 3
     - 0.81
     - 0.44
     - 0.65
     - 0.41
     - 0.44
     - 0.41
     - 0.81
     - model and extracted, J
   * - ground rejection, 10 MHz (dB), stretch
     - at least 20
     - 25.2
     - 23.5
     - 23.5
     - 26.6
     - 26.2
     - 23.5
     - 26.6
     - extracted, A
   * - 0.1 % settling of a rising step, 0.6 to 0.8 V (ns), stretch
     - at most 150
     - 47
     - 62
     - 60
     - 35
     - 32
     - 32
     - 62
     - extracted, A
   * - loop gain of the model (dB)
     - at least 45
     - 56.7
     - 55.4
     - 53.7
     - 58.1
     - 53.4
     - 53.4
     - 58.1
     - model, J
   * - phase margin of the model, VSENSE cut (deg)
     - at least 55
     - 71.0
     - 73.3
     - 77.0
     - 65.6
     - 66.7
     - 65.6
     - 77.0
     - model, J
   * - unity-gain frequency of the model (MHz)
     - at least 20
     - 32.2
     - 24.6
     - 27.2
     - 38.4
     - 38.7
     - 24.6
     - 38.7
     - model, J

The stretch rows gate nothing. The 10 MHz rejection is met at every corner. The settling row is
met for the rising step only. A falling step from 0.7 to 0.5 V disturbs PB, which biases the
output stage's load, and VOUT stays outside the 0.1 % band while PB recovers. It settles in
174 ns at ss_hot and 220 ns at ff_hot and fails the 150 ns row there (run K).

The ground rejection and VSS step rows move VSS alone, with VDD held against VSSQ. Where your
decoupling holds VDD - VSS constant, VDD rides on VSS and its own path to VOUT adds to the ground
path. The VSS step's peak then reaches 15.8 mV at ff_hot and fails the 15 mV row (run K).

Ground bounce with VSS held off VSSQ
------------------------------------

A lasting offset between the two grounds is a normal working condition. With VSS held 50 mV
below and above VSSQ, the rows rest on the two sides of the first stage matching, so they are
judged over 30 mismatch draws at every corner, every draw holding. The worst draw (run A,
extracted core, schematic mismatch):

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
     - 57.4 / 55.4
     - 55.4 / 53.3
     - 54.4 / 50.9
     - 58.7 / 56.9
     - 54.0 / 49.6
   * - phase margin, -50 / +50 mV (deg)
     - at least 55
     - 63.9 / 63.8
     - 61.1 / 60.5
     - 66.8 / 66.8
     - 60.9 / 61.0
     - 62.4 / 62.5
   * - rejection at 1 MHz, -50 / +50 mV (dB)
     - at least 36
     - 48.1 / 45.9
     - 47.1 / 45.5
     - 48.1 / 45.0
     - 48.2 / 46.5
     - 47.8 / 40.6
   * - VSS step peak from VSS at VSSQ, VSS moved alone (mV)
     - at most 15
     - 10.6
     - 8.7
     - 11.0
     - 10.5
     - 12.2

ff_hot with VSS 50 mV above VSSQ is the weakest case. Over 100 draws there, no draw falls under
36 dB: the least rejection is 39.3 dB, the least loop gain 49.4 dB and the least phase margin
62.0 deg (run I).

Across seventeen process, supply, temperature and passive crossings outside the five corners (sf
and fs at 1.2 V and 27 C and at 1.08 V and 125 C; ff with bcs and ss with wcs passives at the other
supply end; ss with bcs and ff with wcs passives at 1.08 V and 125 C; every process at 1.32 V and
125 C with wcs and bcs passives), each at -50, 0 and +50 mV of VSS, every row holds at nominal
(run D). The four crossings where a row failed during design are held with the sampled rows too
(run G): over 30 draws the worst are 46.3 dB of loop gain (sf, 1.08 V, 125 C, VSS +50 mV),
37.4 dB of rejection (sf devices with bcs passives, 1.32 V, 125 C, VSS +50 mV), 62.4 deg of phase
margin and a 12.2 mV step.

Over 300 mismatch samples the offset sigma is 1.33 mV at tt and 1.41 mV at ff_cold (run E),
inside the 3 mV row and the design plan's 1.8 mV budget.

Ground rejection against frequency
----------------------------------

.. image:: plots/ground_rejection.png

Rejection is flat at 57 to 80 dB up to about 100 kHz and falls above it, through 46 to 49 dB at 1
MHz, to its least value of 8.6 to 12.1 dB between 50 and 71 MHz (model, run C). The model agrees
with the transistors within 0.9 dB at 1 MHz and 0.4 dB at 10 MHz (runs C and J). The curves are the
Verilog-A model at each corner and the dots the transistors (run C). Bounce with most of its energy
above 10 MHz is therefore attenuated by as little as 9 dB. The step response below shows how a fast
edge reaches VOUT.

.. image:: plots/vss_step.png

The model's peaks on 50 mV steps with 200 ps edges are 7.9 to 11.1 mV against 8.3 to 12.0 mV for
the transistors (run C).

Loop gain
---------

.. image:: plots/loop_gain.png

Loop gain and phase of the transistors at tt and ff_hot, at the cut between VOUT and VSENSE and at
the cut at G, which opens the inner compensation loop as well (run A).

Supply rejection
----------------

VDD to VOUT rejection is 42.6 dB at 1 MHz at tt and 40.4 to 44.0 dB over the five corners; at
10 MHz it is 21.6 to 24.4 dB (extracted, run B). No row of the specification judges it.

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
     - 403 nV/rtHz
     - 50 nV/rtHz
     - 33 nV/rtHz
     - 204 uV rms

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
     - 1.10 to 2.00
     - 30 to 56
   * - 10 us
     - 5.9 to 8.8
     - 24 to 48
   * - 1 ms
     - 485 to 669, while VDD is still rising
     - 6.3 to 85

On fast ramps VOUT overshoots by up to 56 mV before the loop takes hold, and on the 1 ms ramp by
up to 85 mV at ss_cold while VDD is still rising. If your receiver's inputs cannot take about
0.7 V during power-up, hold them off until VOUT has settled.

Output short circuit
--------------------

With VOUT shorted to VSSQ through 10 Ohm, BEICO sources its class-A load current, 0.42 to 1.72 mA
(0.85 mA at tt). Shorted to VDD, it sinks 3.5 to 4.8 mA (4.1 mA at tt). Both currents are read
10 us after the short is applied, when they have held within 1 % for 2 us (extracted, run B).
Their effect on the devices' reliability was not simulated.

Layout
------

.. image:: beico_core.png

beico_core, the input pair, the mirror with its level shift, the bias and Cc, is drawn with the
kit's PCells in a bounding box of 10271 um2, with zero DRC errors and an LVS match (run F). The
layout script checks the centroid and finger count of every matched group; dummies close every
matched row; FB runs between VSSQ tracks. VSSQ reaches only the NCAS diode's source, the
decoupling capacitor and those shield tracks, and has no substrate tie. beico_ref, beico_stage2 and
beico_divider are not drawn yet, and their figures above come from their schematics with wire-load
estimates.

The Verilog-A model
-------------------

model/beico.va is the view for system simulation. It has BEICO's pins, and its header gives the
loop's DC gain, its poles, the compensation zero and the ground path as formulas of its named
parameters: the pair with its tanh slew limit and its body term from the n-well, the wide-swing
mirror with its level shift and sinks, the output cascode's current-buffer path with its body and
drain terms, the NCAS diode's body term, the output stage, Cc, the reference, the divider and the
input offset. Compile it with ``make model`` (OpenVAF), load build/model/beico.osdi with
``pre_osdi`` and instantiate it as ``N1 VDD VSS VSSQ VREF VOUT VSENSE beico_model`` with a
``.model beico_model beico`` card. The model testbench (``signoff sim signoff/beico.toml model
--corner CORNER``) writes the fitted cards for a corner into its run folder, one for VSS at VSSQ
(model_parameters_vss_0.txt) and one for each held level.

The parameters come from block runs alone: the testbench finds the operating point and the input
offset from the blocks, drives each block port in turn (VSS and VDD among them) and fits the
network to the port currents and the FB and PB levels. Against the transistors at the same corner
(run J):

.. list-table::
   :header-rows: 1

   * - model against transistors
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 1 MHz ground rejection, magnitude (dB)
     - at most 3
     - 0.81
     - 0.44
     - 0.65
     - 0.41
     - 0.44
   * - 1 MHz ground rejection, phase (deg)
     - at most 15
     - 16.6
     - 0.7
     - 0.3
     - 14.1
     - 18.7
   * - the same, VSS held -50 mV (dB / deg)
     - 3 / 15
     - 0.63 / 14.9
     - 0.78 / 7.8
     - 0.15 / 6.1
     - 0.37 / 16.6
     - 0.35 / 20.3
   * - the same, VSS held +50 mV (dB / deg)
     - 3 / 15
     - 0.79 / 12.7
     - 0.35 / 0.0
     - 1.00 / 5.0
     - 0.53 / 13.5
     - 0.83 / 16.7
   * - 1 MHz VDD rejection (dB)
     - at most 3
     - 0.27
     - 0.42
     - 0.59
     - 0.17
     - 0.19
   * - 50 mV VSS step, peak (%)
     - at most 20
     - 6.1
     - 5.1
     - 5.5
     - 6.5
     - 7.3
   * - slew (%)
     - at most 20
     - 6.3
     - 6.7
     - 5.6
     - 2.9
     - 7.4
   * - systematic input offset (mV)
     - at most 0.5
     - 0.001
     - 0.001
     - 0.001
     - 0.002
     - 0.006
   * - rms error of the fit, worst of the three VSS levels
     - below 0.1
     - 0.052
     - 0.056
     - 0.052
     - 0.051
     - 0.057

The model covers the loop's gain, poles and zero, the ground path with equal and held grounds, the
VDD path, the VSS step, the slew and the systematic offset. Its 1 MHz ground rejection agrees within
1 dB, but its phase there is up to 20 deg off at tt, ff_cold and ff_hot. Use it for small signals,
supply and ground disturbances and steps of up to a few hundred millivolts. It does not model
start-up, noise or mismatch beyond the systematic offset. Its large-signal limits are the pair's
slew limit, M2's cut-off and a clamp of VOUT at the range that the output stage reached in its own
block run.

Limits of use
-------------

* BEICO rejects bounce on VSS only. The load, the divider and the cascode bias return to VSSQ,
  and bounce there is not rejected, so keep VSSQ quiet.
* The ground rows hold with VDD held against VSSQ while VSS moves. If VDD moves with VSS, the
  50 mV VSS step's peak fails the 15 mV row at ff_hot (see Results).
* Keep VSS within 50 mV of VSSQ on average. The rows are judged with VSS held at those offsets and
  no further, and some stage-1 devices have little saturation margin there at the fast hot corner
  (signoff/pending lists the headroom margins).
* Join VSENSE to VOUT at the load end of the wire. FB, behind VSENSE, is the node most sensitive
  to added capacitance.
* The rows are judged with 10 pF in parallel with 5 kOhm. The largest load capacitance in parallel
  with 5 kOhm that keeps 55 deg of phase margin (run H):

  .. list-table::
     :header-rows: 1

     * - corner
       - tt
       - ss_cold
       - ss_hot
       - ff_cold
       - ff_hot
     * - largest load (pF)
       - 20.2
       - 18.0
       - 25.5
       - 15.8
       - 17.7

  So up to 15.8 pF is supported at every corner; no load beyond it is.
* The class-A output stage sources at most 0.42 mA at ss_cold (its short-circuit current), so a
  heavier resistive load than 5 kOhm is not supported.
* The noise figures are estimates at tt only.
