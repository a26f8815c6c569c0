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

RESULTS_TABLE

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
| benches/ | ngspice testbenches of the specification's rows; benches/blocks/ holds the block testbenches |
| tools/ | loop_gain.py, Middlebrook's double-injection loop gain |
| tests/ | pytest tests of the tools; tests/faults/ the planted faults |
| signoff/ | beico.toml, the locked beico.limits.toml and the pending list |
| doc/ | design review, design notes |
