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

The figures below are from `signoff run signoff/beico.toml` on commit 55f1f48, 2026-12-25, which
ended SIGNOFF PASS with every planted fault caught. doc/datasheet.rst gives the same figures with
the datasheet's own records and plots.
beico_core is drawn: every whole-buffer bench simulates its extracted netlist (parasitics "c"),
and beico_ref, beico_stage2 and beico_divider, which are not drawn, from their schematics with
the wire-load estimates in spice/beico.spice. The column "netlist" says which. signoff labels these
rows "on the schematic" because three blocks are not drawn; the core in them is extracted.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | netlist |
|---|---|---|---|---|---|---|---|
| ground rejection, 1 MHz (dB) | at least 36 | 50.1 | 51.0 | 53.3 | 48.3 | 50.8 | extracted core |
| DC loop gain (dB) | at least 45 | 56.1 | 54.8 | 53.1 | 57.3 | 53.9 | extracted core |
| phase margin, worse of both cuts (deg) | at least 55 | 63.9 | 66.5 | 68.1 | 58.4 | 58.4 | extracted core |
| loop unity-gain frequency (MHz) | at least 20 | 31.4 | 24.0 | 26.0 | 38.2 | 39.7 | extracted core |
| VSS step peak (mV) | at most 15 | 9.4 | 7.9 | 10.1 | 9.2 | 12.3 | extracted core |
| offset sigma, 30 samples (mV) | at most 3 | 2.51 | 2.57 | 2.25 | 2.68 | 2.21 | extracted core, schematic mismatch |
| power (mW) | at most 1.5 at tt | 0.99 | | | | | extracted core |
| start-up settling (us) | at most 15 | 5.8 | 7.4 | 7.2 | 5.2 | 5.3 | extracted core |
| output error (mV) | at most 5 at tt, 12 elsewhere | 1.55 | 1.68 | 1.01 | 1.84 | 0.38 | extracted core |
| loop gain, VSS held -50 / +50 mV (dB) | at least 45 | 57.5 / 54.2 | 56.2 / 53.0 | 54.9 / 50.1 | 58.6 / 55.6 | 54.6 / 51.1 | extracted core |
| rejection, 1 MHz, VSS held -50 / +50 mV (dB) | at least 36 | 53.4 / 45.7 | 52.4 / 48.1 | 54.9 / 46.1 | 50.9 / 45.0 | 48.8 / 43.4 | extracted core |
| ground rejection, 10 MHz (dB), stretch | at least 20 | 26.8 | 24.6 | 24.3 | 29.3 | 27.9 | extracted core |
| 0.1 % settling of 200 mV (ns), stretch | at most 150 | 43 | 165 (missed) | 47 | 48 | 45 | extracted core |
| model against transistors, rejection at 1 MHz (dB) | at most 3 | 0.45 | 0.62 | 0.79 | 0.32 | 0.59 | model and extracted core |
| loop gain of the model (dB) | at least 45 | 56.0 | 54.7 | 52.9 | 57.1 | 53.3 | model |
| phase margin of the model (deg) | at least 55 | 64.3 | 67.2 | 69.3 | 58.3 | 59.0 | model |
| unity-gain frequency of the model (MHz) | at least 20 | 33.7 | 26.0 | 28.1 | 40.7 | 41.0 | model |

The two rows with VSS held and the three rows on the model are the project's own, at the locked
limits of the corresponding transistor rows.

The Verilog-A model (model/beico.va) is fitted at each corner by the model testbench
(benches/model.py, a command bench). It holds every block port of beico_cut at the closed-loop
operating point, drives one port at a time (VSS among them) and fits the model's network to the
blocks' terminal currents and the FB and PB levels, never to device probes. It then runs the
model with the termination, and the transistor buffer's own 1 MHz ground rejection, and prints
their difference. A planted fault that draws Cc at half its area moves the model's phase margin
under 55 degrees at every corner.

beico_core alone, from `signoff run signoff/beico_core.toml` on commit e179f25: DRC with zero
errors, LVS match, extraction with parasitics "c", bounding box 9546 um2 (budget 10500 um2), and
the first-stage gain v(G) / (v(VREF) - v(FB)) at 100 Hz, 28.7 dB at worst (ff_cold; budget 25 dB),
with its neighbours from their schematics. layout/rules.py finds no LU.b or wide-metal spacing
violation on the same GDS.

The crossings outside the five corners are in doc/crossings.rst (`make crossings`), and the three
where the first circuit failed are held by `signoff run signoff/crossings.toml`: loop gain 50.7 dB
and rejection 47.3 dB at worst with equal grounds, 46.2 dB and 39.6 dB with VSS held (sf at 1.08 V
and 125 C, commit e179f25, extracted core). Offset over 300 samples is in doc/offset300.rst
(`make offset300`).

The phase margin is the smaller of two double-injection cuts: between VOUT and VSENSE, which opens
the divider loop, and at G, which opens the inner compensation loop as well. At tt these give 63.9
and 73.1 degrees, and the gain margin is 23.8 dB (`signoff sim signoff/beico.toml loop --corner tt`
on commit 5ab3a09).

Every testbench first proves that the buffer is alive over a settled interval at the end of a
transient from power-up: VOUT within 12 mV of 2 VREF (60 mV in the offset testbench), the reference
current between 4 and 25 uA and the M2 current between 150 uA and 2.5 mA (100 uA in the settling
testbench, where VOUT sits at 0.8 V). These windows span the five corners, where the reference
runs from 6.1 uA (ss_cold) to 17.6 uA (ff_hot) and M2 from 265 uA to 1.05 mA
(`signoff sim signoff/beico.toml op` at the five corners on commit 05d4686). Without that proof it
prints no figure. The ground and loop testbenches check the operating point of every AC run in the
same way.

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
| `make crossings` | the eight crossings at -50, 0 and +50 mV of VSS, written to doc/crossings.rst |
| `make offset300` | offset over 300 samples at tt and ff_cold, written to doc/offset300.rst |
| `make load-range` | the largest load capacitance, with 5 kOhm, that keeps 55 degrees of phase margin at each of the five corners, written to doc/load_range.rst |
| `make draws-ff-hot` | 100 mismatch draws of gnd_ac and loop at ff_hot with VSS held +50 mV, written to doc/draws_ff_hot.rst |
| `make model-records` | the model fitted at the five corners, then its rejection from 1 kHz to 1 GHz, VSS steps, slew and output range, written to doc/model_records.rst |
| `make datasheet-records` | the transistor datasheet testbenches (noise, VDD rejection, start-up ramps, short-circuit current), written to doc/datasheet_records.rst |
| `make plots` | the datasheet plots in doc/plots/, from the records and a `signoff run` in build/ |
| `signoff sim benches/crossings.toml headroom --schematic --corner CORNER` | the stage-1 Vds - Vds,sat margins, a design bench with device probes |
| `signoff sim signoff/beico.toml BENCH --corner CORNER` | runs one testbench at one corner while you design |

`make test` is the test command, and `.ci/run` calls it after installing what it uses. It runs
`signoff run` on signoff/beico.toml, beico_core.toml, crossings.toml and datasheet.toml, the last
holding the start-up row on 1 us and 10 us supply ramps.

## Repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| benches/ | ngspice testbenches of the specification's rows; liveness.sp, the liveness check that every deck includes; model.py, the model testbench; core_gain.sp, the core's own bench; headroom.sp, a design bench; noise.sp, vdd_ac.sp, ramps.sp and short.sp, the datasheet testbenches; crossings.toml, the crossings for `make crossings` |
| model/ | beico.va, the Verilog-A model |
| layout/ | beico_core.py, the klayout.db script that draws the core; rules.py, the LU.b and wide-metal spacing checks |
| tools/ | loop_gain.py, Middlebrook's double-injection loop gain; model_fit.py, the model's network and its fit; crossings.py, offset300.py, model_records.py and datasheet_records.py, the long records; plots.py, the datasheet plots |
| tests/ | pytest tests of the tools and rule checks; tests/faults/ the planted faults |
| signoff/ | beico.toml, beico_core.toml, crossings.toml, datasheet.toml, the locked beico.limits.toml and the pending list |
| doc/ | the datasheet and its plots, design review, design notes, the crossings, offset, model and datasheet records, the layout plot |

BEICO has no logic, so no OpenROAD flow or logic testbench runs.
