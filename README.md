# BEICO

BEICO is a quiet common-mode reference for a receiver front end on IHP SG13G2. It holds the
receiver's termination midpoint at 0.6 V, twice a 0.3 V reference, from the 1.2 V core supply. The
buffer's own ground VSS is shared with the clock-and-data-recovery logic and bounces, while the load,
the feedback divider and the reference return to the quiet ground VSSQ. BEICO is built so that the
bounce on VSS does not reach its output.

It is a two-stage amplifier with indirect compensation. A PMOS input pair compares the divider
midpoint FB (VOUT / 2) with VREF and drives a wide-swing cascoded NMOS mirror. The compensation
capacitor Cc feeds VOUT back into X, the source of the output-side cascode, so no capacitor ties the
gate G of the second stage to VOUT. The cascode gate NCAS is biased by one diode-connected NMOS whose
source returns to VSSQ, so X follows the quiet ground while G follows VSS together with the source of
the second-stage transistor M2. This NCAS diode is what sets BEICO apart from a Miller-compensated
buffer, whose capacitor ties G to the output and lets ground bounce through.

Because X and the mirror's diode-side source XD follow VSSQ while D, G and the lower mirror devices
follow VSS, a lasting 50 mV offset between the grounds moves 50 mV of headroom from one device of a
stack to the other. The mirror's lower devices therefore take their gates from D through a level
shift: 26 kOhm of rppd that carries 5 uA of its own (at tt) to a sink on VSS, bypassed by 0.5 pF.
D then sits about 0.14 V (0.21 V at ff_hot) above the lower devices' Vgs, so that both the lower
device and the cascode below D keep their Vds with VSS held 50 mV either way. An equal sink draws
the same current from G, so that the sink current's own motion and mismatch cancel in the mirror.
M2 is 0.3 um long, so that its Vgs, and with it G, tracks D over the corners (within 16 mV), which
keeps the two sides of the pair and of the mirror alike when VSS is held off VSSQ.

The second stage is a cascoded NMOS common-source device M2 with a PMOS current-source load of
1.5 um long units. The cascode keeps M2's own output conductance off VOUT, where it was the main path
from VSS at 1 MHz, and its gate NC2 is biased from one PB unit into a stack that returns to VSS, so
that it follows M2's source ground.

Two networks support it. The inner loop through Cc and the cascode is damped by 1 pF in series with
1.5 kOhm from G to VSS, which keeps G on its own ground and adds a zero near 100 MHz. NCAS is held
to VSSQ by 2 pF, because the cascodes' gate-to-body capacitance would otherwise drag it along with a
fast VSS edge.

```
            VDD ──────┬──────────────┬────────────────────┬──────────
                      │              │                    │
                 beico_ref      beico_bias            beico_stage2
                 beta multiplier  tail 100 uA         PMOS load 140 units
                 PB ─────────────►  NCAS diode ─► VSSQ    │
                                    level-shift sinks     │
                                     │ TAIL               ├──── VOUT ──┬── 10 pF ∥ 5 kOhm ── VSSQ
      VREF ──1 kOhm──► beico_stage1  │                    │            │
                       PMOS pair ◄───┘             G ──► M2 (source VSS)
      FB ◄─────────┐   wide-swing cascode mirror ─► G    │            │
                   │         X ◄──── Cc ◄──────────────── VOUT         │
                   │                                                   │
                   └──── beico_divider (2 x 10 kOhm rppd) ◄── VSENSE ◄─┘
```

## Blocks and ports

| block | file | ports | role |
|---|---|---|---|
| beico | spice/beico.spice | VDD VSS VSSQ VREF VOUT VSENSE | top level with the wire-load estimates of the undrawn blocks |
| beico_cut | spice/beico.spice | as beico, with G_CORE G_STAGE2 | the same buffer with G brought out on both sides, for the loop testbench |
| beico_ref | spice/beico_ref.spice | VDD VSS PB | self-biased beta-multiplier current reference with start-up |
| beico_core | spice/beico_core.spice | VDD VSS VSSQ PB VREF FB G VOUT | beico_bias, beico_stage1 and Cc |
| beico_bias | spice/beico_bias.spice | VDD VSS VSSQ PB TAIL NCAS NBIAS | tail current, the NCAS diode to VSSQ and the level-shift sink bias |
| beico_stage1 | spice/beico_stage1.spice | VDD VSS TAIL VREF FB NCAS NBIAS G X | PMOS pair and wide-swing cascoded NMOS mirror with its level shift and sinks |
| beico_stage2 | spice/beico_stage2.spice | VDD VSS PB G VOUT | class-A cascoded NMOS stage with PMOS load, the cascode bias and the G damping network |
| beico_divider | spice/beico_divider.spice | VSENSE FB VSSQ VSS | matched rppd divider with its speed-up capacitor |

VSENSE is a Kelvin sense input. Join it to VOUT at the load. Every NMOS body and every substrate tie
is on VSS, because the substrate is shared with the logic.

## Results

The transistor figures below are from `signoff run signoff/beico.toml` in `.ci/run` on a clean
clone of commit 93ad9b0, 2026-12-25, which ended SIGNOFF PASS with every planted fault caught. The
model was revised after that run. On commit 7c785b0, with the model part way through its revision,
the same `.ci/run` gave the same transistor figures (single draws of the sampled VSS step move by up
to 0.08 mV with the benches' larger transient step, the worst draws do not) and ended SIGNOFF OPEN
with every planted fault caught. With the model as it now stands, three of its phase rows miss and
are listed in signoff/pending.
doc/datasheet.rst gives the same figures with the datasheet's own records and plots.
beico_core is drawn: every whole-buffer bench simulates its extracted netlist (parasitics "c"),
and beico_ref, beico_stage2 and beico_divider, which are not drawn, from their schematics with
the wire-load estimates in spice/beico.spice. signoff labels these rows "on the schematic" because
three blocks are not drawn; the core in them is extracted.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ground rejection, 1 MHz (dB) | at least 36 | 47.8 | 46.7 | 48.1 | 48.0 | 47.2 |
| DC loop gain (dB) | at least 45 | 56.9 | 55.4 | 53.6 | 58.3 | 53.6 |
| phase margin, worse of both cuts (deg) | at least 55 | 64.8 | 62.5 | 67.4 | 62.3 | 63.2 |
| loop unity-gain frequency (MHz) | at least 20 | 32.0 | 24.3 | 26.7 | 38.3 | 38.7 |
| VSS step peak, VSS moved alone (mV) | at most 15 | 10.4 | 8.3 | 10.9 | 10.2 | 12.0 |
| offset sigma, 30 samples (mV) | at most 3 | 1.34 | 1.30 | 1.26 | 1.41 | 1.32 |
| power (mW) | at most 1.5 at tt | 1.17 | | | | |
| start-up settling (us) | at most 15 | 6.7 | 8.6 | 8.8 | 5.9 | 6.3 |
| output error (mV) | at most 5 at tt, 12 elsewhere | 1.07 | 0.50 | 1.58 | 0.89 | 1.74 |
| ground rejection, 10 MHz (dB), stretch | at least 20 | 25.2 | 23.5 | 23.5 | 26.6 | 26.2 |
| 0.1 % settling, rising step 0.6 to 0.8 V (ns), stretch | at most 150 | 47 | 62 | 60 | 35 | 32 |

The ground rows move VSS alone, with VDD held against VSSQ. With VDD riding on VSS the VSS step's
peak fails the 15 mV row at ff_hot. The stretch rows gate nothing. The 10 MHz rejection is met at
every corner, the settling row for the rising step only, because a falling step from 0.7 to 0.5 V
fails it at ss_hot and ff_hot. doc/datasheet.rst gives both figures and their run.

Rows judged over 30 mismatch draws at every corner, the worst draw shown, with VSS held 50 mV
below / above VSSQ where two figures stand:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| loop gain, VSS held (dB) | at least 45 | 57.4 / 55.4 | 55.4 / 53.3 | 54.4 / 50.9 | 58.7 / 56.9 | 54.0 / 49.6 |
| phase margin, VSS held (deg) | at least 55 | 63.9 / 63.8 | 61.1 / 60.5 | 66.8 / 66.8 | 60.9 / 61.0 | 62.4 / 62.5 |
| rejection, 1 MHz, VSS held (dB) | at least 36 | 48.1 / 45.9 | 47.1 / 45.5 | 48.1 / 45.0 | 48.2 / 46.5 | 47.8 / 40.6 |
| VSS step peak, VSS moved alone (mV) | at most 15 | 10.6 | 8.7 | 11.0 | 10.5 | 12.2 |

The rows with VSS held and the sampled step are the project's own, at the locked limits of the
corresponding transistor rows. The sampled rows use
the mismatch liveness window, VOUT within 60 mV of 2 VREF, because a 2.4-sigma draw of offset puts
VOUT 12.8 mV off; the output-error rows keep 12 mV.

Over 100 draws at ff_hot with VSS held 50 mV above VSSQ, the corner and condition where the first
release fell to 32.8 dB, no draw is under 36 dB: the worst is 39.3 dB of rejection, 49.4 dB of loop
gain and 62.0 deg of phase margin (`make draws-ff-hot` on commit 4afb6b3, doc/draws_ff_hot.rst).

The Verilog-A model (model/beico.va) is fitted at each corner by the model testbench
(benches/model.py, a command bench). It finds the operating point from the blocks themselves (the
levels of G and VOUT at which the core's G current is zero and the second stage feeds the
termination), holds every block port of beico_cut there, drives one port at a time (VSS and VDD
among them) and fits the model's network to the blocks' terminal currents and the FB and PB
levels alone, never to device probes or to the whole buffer. It does so with VSS at VSSQ and held
50 mV below and above it, a fit each. It then runs the model and the transistor buffer with the
termination and compares them. From `signoff sim signoff/beico.toml model` at the five corners
(2026-12-25, the model as committed):

| comparison, model against transistors | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 MHz ground rejection, magnitude (dB) | at most 3 | 0.81 | 0.44 | 0.65 | 0.41 | 0.44 |
| 1 MHz ground rejection, phase (deg) | at most 15 | 16.6 (missed) | 0.7 | 0.3 | 14.1 | 18.7 (missed) |
| the same, VSS held -50 mV (dB / deg) | 3 / 15 | 0.63 / 14.9 | 0.78 / 7.8 | 0.15 / 6.1 | 0.37 / 16.6 | 0.35 / 20.3 |
| the same, VSS held +50 mV (dB / deg) | 3 / 15 | 0.79 / 12.7 | 0.35 / 0.0 | 1.00 / 5.0 | 0.53 / 13.5 | 0.83 / 16.7 |
| 1 MHz VDD rejection (dB) | at most 3 | 0.27 | 0.42 | 0.59 | 0.17 | 0.19 |
| 50 mV VSS step peak (%) | at most 20 | 6.1 | 5.1 | 5.5 | 6.5 | 7.3 |
| slew (%) | at most 20 | 6.3 | 6.7 | 5.6 | 2.9 | 7.4 |
| systematic offset (mV) | at most 0.5 | 0.001 | 0.001 | 0.001 | 0.002 | 0.006 |

The model's phase at 1 MHz is up to 20 deg off at tt, ff_cold and ff_hot, and those rows are in
signoff/pending with the attempts in doc/design_notes.rst. Its own loop has 53.4 to 58.1 dB of gain,
65.6 to 77.0 deg of phase margin and 24.6 to 38.7 MHz of unity-gain frequency, against the
transistor rows' limits. A planted fault that draws Cc at half its area moves the model's phase
margin to 44.6 to 54.4 degrees, under 55 at every corner, and one that removes the body terms from
model/beico.va moves it off its own fitted network.

beico_core alone, from `signoff run signoff/beico_core.toml` in the same `.ci/run`: DRC with zero
errors, LVS match, extraction with parasitics "c", bounding box 10271 um2 (budget 10500 um2), and
the first-stage gain v(G) / (v(VREF) - v(FB)) at 100 Hz, 33.8 dB at worst (ff_hot; budget 25 dB),
with its neighbours from their schematics. The layout script checks the centroid and finger count
of every matched group and refuses an arrangement that is off-centre. layout/rules.py finds no
LU.b or wide-metal spacing violation on the same GDS. The extracted capacitances of the core's
sensitive nets are in doc/design_notes.rst.

The crossings outside the five corners are in doc/crossings.rst (`make crossings`, seventeen
crossings at VSS -50, 0 and +50 mV, none missing a row). The four where a row failed during design
are held by `signoff run signoff/crossings.toml` with the sampled rows: over 30 draws, loop gain
46.3 dB and rejection 37.4 dB at worst with VSS held +50 mV, phase margin 62.4 deg, step 12.2 mV
(same `.ci/run`). The largest load in parallel with 5 kOhm that keeps 55 degrees is 15.8 pF
(ff_cold) to 25.5 pF (ss_hot), in doc/load_range.rst (`make load-range`). Offset over 300 samples
is 1.33 mV at tt and 1.41 mV at ff_cold (doc/offset300.rst, `make offset300`).

The plan's 50 mV of Vds - Vds,sat for every stage-1 device is not met everywhere: the headroom
bench's least margins, nominal and over 30 draws, stand in signoff/pending (`headroom_margins`).

The phase margin is the smaller of two double-injection cuts: between VOUT and VSENSE, which opens
the divider loop, and at G, which opens the inner compensation loop as well. At tt these give 68.5
and 64.8 degrees, and the gain margin is 20.1 dB (the loop bench at tt in the same `.ci/run`).

Every testbench first proves that the buffer is alive over a settled interval at the end of a
transient from power-up: VOUT within 12 mV of 2 VREF (60 mV in the offset testbench and in the
sampled rows), the reference current between 4 and 25 uA and the M2 current between 150 uA and
2.5 mA (100 uA in the settling testbench, where VOUT sits at 0.8 V). These windows span the five
corners, where the reference runs from 6.1 uA (ss_cold) to 17.5 uA (ff_hot) and M2 from 258 uA to
1.54 mA (the op bench in the `.ci/run` above), and the crossings, where M2 reaches 1.51 mA
(doc/crossings.rst). Without that proof it prints no figure. The ground and loop testbenches check
the operating point of every AC run in the same way.

## Using the project

You need the tools that the machine provides: ngspice 45, OpenVAF, KLayout, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy, pytest and the klayout module (matplotlib for `make plots`), and
the sign-off command `signoff`. The project needs `signoff`: it
runs every testbench at every corner, holds each figure to the specification and plants the faults.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs every testbench at the typical corner and prints its figures |
| `make test` | runs the pytest suite, draws beico_core, runs layout/rules.py on it, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make model` | compiles model/beico.va with OpenVAF into build/model/beico.osdi |
| `make layout` | draws beico_core with the kit's PCells: build/gds/beico_core.gds (not committed) and doc/beico_core.png |
| `make rules` | the project's own LU.b and wide-metal spacing checks on the drawn core |
| `make crossings` | the seventeen crossings at -50, 0 and +50 mV of VSS, with the headroom bench, written to doc/crossings.rst |
| `make offset300` | offset over 300 samples at tt and ff_cold, written to doc/offset300.rst |
| `make load-range` | the largest load capacitance, with 5 kOhm, that keeps 55 degrees of phase margin at each of the five corners, written to doc/load_range.rst |
| `make draws-ff-hot` | 100 mismatch draws of gnd_ac and loop at ff_hot with VSS held +50 mV, written to doc/draws_ff_hot.rst |
| `make model-records` | the model fitted at the five corners, then its rejection from 1 kHz to 1 GHz, VSS steps, slew and output range, written to doc/model_records.rst |
| `make datasheet-records` | the transistor datasheet testbenches (noise, VDD rejection, start-up ramps, short-circuit current), written to doc/datasheet_records.rst |
| `make plots` | the datasheet plots in doc/plots/, from the records and a `signoff run` in build/ |
| `signoff sim benches/crossings.toml headroom --schematic --corner CORNER [--samples 30]` | the stage-1 Vds - Vds,sat margins and both sides' sums at VSS -50, 0 and +50 mV, a design bench with device probes |
| `signoff sim signoff/beico.toml BENCH --corner CORNER` | runs one testbench at one corner while you design |

`make test` is the test command, and `.ci/run` calls it after installing what it uses. It runs
`signoff run` on signoff/beico.toml, beico_core.toml, crossings.toml and datasheet.toml, the last
holding the start-up row on 1 us and 10 us supply ramps.

On a clean clone of commit bcf2ca8, with an empty HOME, `.ci/run` passed (exit 0) in 46.7 minutes
on an 8-core machine with 2.0 GHz Xeon cores on 2026-12-26. The time goes to signoff/beico.toml
(17.3 minutes of rows, most of them the 30-draw rows, and 18.4 minutes of planted faults, which run
the model bench again), signoff/crossings.toml (8.2 minutes), the pytest suite (1.9 minutes) and
the rest (under 1 minute). That is over the project's aim of 30 minutes on 8 cores, and
signoff/pending lists it (`ci_time`).

## Repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| benches/ | ngspice testbenches of the specification's rows; liveness.sp, the liveness check that every deck includes; model.py, the model testbench; core_gain.sp, the core's own bench; headroom.sp, a design bench; noise.sp, vdd_ac.sp, ramps.sp and short.sp, the datasheet testbenches; crossings.toml, the crossings for `make crossings` |
| model/ | beico.va, the Verilog-A model |
| layout/ | beico_core.py, the klayout.db script that draws the core; rules.py, the LU.b and wide-metal spacing checks |
| tools/ | loop_gain.py, Middlebrook's double-injection loop gain; model_fit.py, the model's network and its fit; crossings.py, offset300.py, load_range.py, draws.py, model_records.py and datasheet_records.py, the long records, with runstate.py naming the commit they ran on; plots.py, the datasheet plots |
| tests/ | pytest tests of the tools and rule checks; tests/faults/ the planted faults |
| signoff/ | beico.toml, beico_core.toml, crossings.toml, datasheet.toml, the locked beico.limits.toml and beico_hv.limits.toml, and the pending list |
| doc/ | the datasheet and its plots, design review, design notes, the crossings, offset, load-range, draws, model and datasheet records, the layout plot |

BEICO has no logic yet, so no OpenROAD flow or logic testbench runs. The locked rows of the trim
logic and its flow stand in signoff/pending as not built, and beico_hv.limits.toml, the locked limits
of the sg13_hv version, has no configuration yet.
