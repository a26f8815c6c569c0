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

Two networks support it. The inner loop through Cc and the cascode is damped by 1 pF in series with
1.5 kOhm from G to VSS, which keeps G on its own ground and adds a zero near 100 MHz. NCAS is held
to VSSQ by 2 pF, because the cascodes' gate-to-body capacitance would otherwise drag it along with a
fast VSS edge.

```
            VDD ──────┬──────────────┬────────────────────┬──────────
                      │              │                    │
                 beico_ref      beico_bias            beico_stage2
                 beta multiplier  tail 100 uA         PMOS load 69 units
                 PB ─────────────►  NCAS diode ─► VSSQ    │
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
| beico | spice/beico.spice | VDD VSS VSSQ VREF VOUT VSENSE | top level with the wire-load estimates |
| beico_cut | spice/beico.spice | as beico, with G_CORE G_STAGE2 | the same buffer with G brought out on both sides, for the loop testbench |
| beico_ref | spice/beico_ref.spice | VDD VSS PB | self-biased beta-multiplier current reference with start-up |
| beico_core | spice/beico_core.spice | VDD VSS VSSQ PB VREF FB G VOUT | beico_bias, beico_stage1 and Cc |
| beico_bias | spice/beico_bias.spice | VDD VSS VSSQ PB TAIL NCAS | tail current and the NCAS diode to VSSQ |
| beico_stage1 | spice/beico_stage1.spice | VDD VSS TAIL VREF FB NCAS G X | PMOS pair and wide-swing cascoded NMOS mirror |
| beico_stage2 | spice/beico_stage2.spice | VDD VSS PB G VOUT | class-A NMOS stage with PMOS load and the G damping network |
| beico_divider | spice/beico_divider.spice | VSENSE FB VSSQ VSS | matched rppd divider with its speed-up capacitor |

VSENSE is a Kelvin sense input. Join it to VOUT at the load. Every NMOS body and every substrate tie
is on VSS, because the substrate is shared with the logic.

## Results

All figures below are from `signoff run signoff/beico.toml` on commit a845f9f, 2026-12-25, on the
schematic with the estimated wire loads. No block is drawn yet, so no figure is extracted. The rows
that the specification states on the extracted layout stay open in `signoff/pending` until the
extracted core is simulated.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ground rejection, 1 MHz (dB) | at least 36 | 49.2 | 45.8 | 44.3 | 52.0 | 48.9 |
| DC loop gain (dB) | at least 45 | 50.4 | 50.8 | 46.4 | 52.0 | 46.0 |
| phase margin, worse of both cuts (deg) | at least 55 | 64.1 | 66.5 | 67.5 | 59.5 | 58.7 |
| loop unity-gain frequency (MHz) | at least 20 | 33.1 | 25.3 | 26.8 | 41.2 | 41.6 |
| VSS step peak (mV) | at most 15 | 10.7 | 9.4 | 10.9 | 10.9 | 12.6 |
| offset sigma, 30 samples (mV) | at most 3 | 2.47 | 2.40 | 2.35 | 2.53 | 2.36 |
| power (mW) | at most 1.5 at tt | 0.97 | | | | |
| start-up settling (us) | at most 15 | 5.7 | 7.5 | 7.2 | 5.1 | 5.0 |
| output error (mV) | at most 5 at tt, 12 elsewhere | 0.34 | 0.66 | 0.50 | 0.18 | 0.11 |
| ground rejection, 10 MHz (dB), stretch | at least 20 | 24.0 | 21.7 | 21.7 | 26.4 | 26.4 |
| 0.1 % settling of 200 mV (ns), stretch | at most 150 | 51 | 221 | 129 | 45 | 42 |

The phase margin is the smaller of two double-injection cuts: between VOUT and VSENSE, which opens
the divider loop, and at G, which opens the inner compensation loop as well. At tt these give 64.1
and 66.3 degrees, and the gain margin is 25 dB.

Every testbench first proves that the buffer is alive over a settled interval at the end of a
transient from power-up: VOUT within 12 mV of 2 VREF (60 mV in the offset testbench), the reference
current between 4 and 25 uA and the M2 current between 150 uA and 2.5 mA (100 uA in the settling
testbench, where VOUT sits at 0.8 V). These windows span the five corners, where the reference
runs from 6.1 uA (ss_cold) to 17.6 uA (ff_hot) and M2 from 266 uA to 1.05 mA. Without that proof it
prints no figure. The ground and loop testbenches check the operating point of every AC run in the
same way.

## Using the project

You need the tools that the machine provides: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and the sign-off command `signoff`. The project needs `signoff`: it
runs every testbench at every corner, holds each figure to the specification and plants the faults.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs every testbench at the typical corner and prints its figures |
| `make test` | runs the pytest suite, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `signoff sim signoff/beico.toml BENCH --corner CORNER` | runs one testbench at one corner while you design |

`make test` is the test command, and `.ci/run` calls it after installing what it uses.

## Repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| benches/ | ngspice testbenches of the specification's rows |
| benches/blocks/ | block testbenches, run by hand with `signoff sim`; they feed a block from ideal stand-ins for its reference current or its driver and gate no row |
| tools/ | loop_gain.py, Middlebrook's double-injection loop gain |
| tests/ | pytest tests of the tools; tests/faults/ the planted faults |
| signoff/ | beico.toml, the locked beico.limits.toml and the pending list |
| doc/ | design review, design notes |
