#!/usr/bin/env python3
"""BEICO model testbench"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop_gain  # noqa: E402
import model_fit  # noqa: E402

MODEL = ROOT / "build" / "model" / "beico.osdi"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)

# VSS levels against VSSQ (node 0), each with its own operating point, block runs and card
LEVELS = {"vss_0": 0.0, "vss_m50": -0.05, "vss_p50": 0.05}
VREF = 0.3
R_LOAD = model_fit.LOAD["r"]

# operating-point search, in V and A
SEARCH_STEPS = 8
SEARCH_DELTA = 1e-3
SEARCH_LARGEST_STEP = 0.1
SEARCH_TOLERANCE = 1e-9
G_START = 0.45


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this testbench through signoff")
    return {name: os.environ[name] for name in names}


def simulate(name, body, env, include_cells=True):
    """Run one deck in the run's folder and return its 'name = value' figures."""
    folder = Path(env["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    lines = [f"* BEICO model testbench, {name}", f'.include "{env["SIGNOFF_HEADER"]}"']
    if include_cells:
        lines += [f'.include "{env["SIGNOFF_NETLIST"]}"', f'.include "{ROOT}/spice/beico.spice"',
                  f'.include "{ROOT}/benches/liveness.sp"']
    deck.write_text("\n".join(lines) + "\n" + body + "\n.end\n")
    print(f"model: running {name} at {env['SIGNOFF_CORNER']}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode or errors:
        raise BenchError(f"{name}: ngspice failed ({errors[0] if errors else 'exit code ' + str(done.returncode)}); see {folder / name}.log")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    if "no figure" in log:
        message = next(line for line in log.splitlines() if "no figure" in line)
        raise BenchError(f"{name}: {message.strip()}")
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck}: no {', '.join(missing)} in its log")
    return [figures[name] for name in names]


def number(value):
    return f"{value:.12g}"


# blocks wired as in beico_cut
# The blocks sit at the top level of the deck, with beico_cut's wire loads, so that PB and FB are
# nets that a source can reach.

def flat_buffer():
    """beico_cut's instances from spice/beico.spice, with its ports as the deck's nodes."""
    text = (ROOT / "spice" / "beico.spice").read_text()
    match = re.search(r"^\.subckt\s+beico_cut\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("spice/beico.spice: no subcircuit beico_cut")
    ports = match[1].lower().split()
    nodes = dict(zip(ports, ["vdd", "vss", "0", "vref", "vout", "vsense", "g_core", "g_stage2"]))
    if len(ports) != len(nodes) or ports[2] != "vssq":
        raise BenchError(f"spice/beico.spice: beico_cut has ports {' '.join(ports)}")
    lines = []
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        end = next((n for n, word in enumerate(words) if "=" in word), len(words)) - 1
        lines.append(" ".join([words[0]] + [nodes.get(word.lower(), word.lower()) for word in words[1:end]] + words[end:]))
    return "\n".join(lines)


# operating point of the blocks
# Both G ports and VOUT = VSENSE are held, and the search moves them until the core's G current is
# zero and VOUT and VSENSE together deliver the termination's VOUT / 5 kOhm, which the block runs
# leave out.

SEARCH = """
vdd vdd 0 dc {vdd}
vss vss 0 dc {vss_dc}
vref vref 0 dc {vref}
vsense vsense 0 dc {vout}
vgc g_core 0 dc {g}
vgs g_stage2 0 dc {g}
vout vout 0 dc {vout}
ipb 0 pb dc 0
{buffer}

.control
* Solve with reltol 1e-6: at the project's 1e-4, the held sources' currents scattered by about
* 1 nA from one step to the next (tt, this search), as much as the search's tolerance.
set numdgt=12
option reltol=1e-6
save i(vgc) i(vout) i(vsense) v(fb) v(pb)
{points}
.endc
"""

SEARCH_POINT = """
* point {n}: G at {g} V, VOUT at {vout} V
alter vgc dc = {g}
alter vgs dc = {g}
alter vsense dc = {vout}
alter vout dc = {vout}
op
let i_core_{n} = -i(vgc)
let i_error_{n} = i(vout) + i(vsense) - {vout} / {r_load}
let i_vout_{n} = i(vout)
let fb_{n} = v(fb)
let pb_{n} = v(pb)
print i_core_{n} i_error_{n} i_vout_{n} fb_{n} pb_{n}
"""


def operating_point(env, level, vss_dc, start):
    """G and VOUT at which the blocks close the loop, by Newton steps on difference quotients."""
    g, vout = start
    buffer = flat_buffer()
    for step in range(SEARCH_STEPS + 1):
        points = ((g, vout), (g + SEARCH_DELTA, vout), (g, vout + SEARCH_DELTA))
        body = SEARCH.format(vdd=env["SIGNOFF_VDD"], vss_dc=number(vss_dc), vref=number(VREF), vout=number(vout),
                             g=number(g), buffer=buffer,
                             points="".join(SEARCH_POINT.format(n=n, g=number(a), vout=number(b), r_load=number(R_LOAD))
                                            for n, (a, b) in enumerate(points)))
        deck = f"op_{level}_{step}"
        figures = simulate(deck, body, env)
        errors = [np.array(need(figures, [f"i_error_{n}", f"i_core_{n}"], deck)) for n in range(len(points))]
        error = errors[0]
        print(f"model: {level} step {step}: G {g:.6f} V, VOUT {vout:.6f} V, termination error "
              f"{error[0] * 1e9:.3g} nA, core G current {error[1] * 1e9:.3g} nA", flush=True)
        if np.all(np.abs(error) < SEARCH_TOLERANCE):
            fb, pb, i_vout = need(figures, ["fb_0", "pb_0", "i_vout_0"], deck)
            return {"vss_dc": vss_dc, "vref": VREF, "vout": vout, "g": g, "fb": fb, "pb": pb, "vos": fb - VREF,
                    "i_vout": i_vout}
        if step == SEARCH_STEPS:
            break
        jacobian = np.column_stack([(errors[1] - error) / SEARCH_DELTA, (errors[2] - error) / SEARCH_DELTA])
        try:
            move = np.linalg.solve(jacobian, -error)
        except np.linalg.LinAlgError:
            raise BenchError(f"{deck}: the blocks' currents do not depend on G and VOUT") from None
        move = np.clip(move, -SEARCH_LARGEST_STEP, SEARCH_LARGEST_STEP)
        g, vout = float(g + move[0]), float(vout + move[1])
    raise BenchError(f"{level}: the operating-point search did not converge in {SEARCH_STEPS} steps; the "
                     f"termination error is {error[0] * 1e9:.3g} nA and the core's G current "
                     f"{error[1] * 1e9:.3g} nA at G {g:.4f} V and VOUT {vout:.4f} V, against {SEARCH_TOLERANCE * 1e9:g} nA")


# blocks held at the operating point, one port driven at a time

BLOCKS = """
vdd vdd 0 dc {vdd} ac 0
vss vss 0 dc {vss_dc} ac 0
vref vref 0 dc {vref} ac 0
vsense vsense 0 dc {vout} ac 0
vgc g_core 0 dc {g} ac 0
vgs g_stage2 0 dc {g} ac 0
vout vout 0 dc {vout} ac 0
ipb 0 pb dc 0 ac 0
{buffer}

.control
* solve the operating point as the search did
set numdgt=12
option reltol=1e-6
save i(vgc) i(vgs) i(vout) i(vsense) v(fb) v(pb)
set wr_singlescale
set wr_vecnames

* check the operating point that the search found
op
let i_core_dc = -i(vgc)
let i_termination_dc = i(vout) + i(vsense) - {vout} / {r_load}
print i_core_dc i_termination_dc
{ac_runs}
* tail current: the core's G current at both ends of a VSENSE sweep
dc vsense {sweep_low} {sweep_high} 5m
let i_core = -i(vgc)
let i_core_high = vecmax(i_core)
let i_core_low = vecmin(i_core)
echo "i_core_high = $&i_core_high"
echo "i_core_low = $&i_core_low"

* load current with M2 cut off
alter vgs dc = {vss_dc}
op
let i_load_dc = i(vout)
echo "i_load_dc = $&i_load_dc"
.endc
"""

AC_RUN = """
* drive {drive}
alter @{source}[acmag] = 1
ac dec 10 1k 1g
let i_g_core = -i(vgc)
let i_g_stage2 = -i(vgs)
let i_vout = -i(vout)
let i_vsense = -i(vsense)
let v_fb = v(fb)
let v_pb = v(pb)
wrdata {folder}/block_{drive}.dat i_g_core i_g_stage2 i_vout i_vsense v_fb v_pb
alter @{source}[acmag] = 0
"""

SOURCES = {"vss": "vss", "vdd": "vdd", "vref": "vref", "vsense": "vsense", "g_core": "vgc", "g_stage2": "vgs",
           "vout": "vout", "pb": "ipb"}

# output range: the second stage's G swept with the receiver termination and the divider on VOUT
RANGE = """
vdd vdd 0 dc {vdd}
vss vss 0 dc {vss_dc}
vref vref 0 dc {vref}
vgc g_core 0 dc {g}
vgs g_stage2 0 dc {g}
cload vout 0 10p
rload vout 0 5k
vsense vsense vout 0
{buffer}

.control
dc vgs {vss_dc} {g_high} 5m
let last = length(v(vout)) - 1
let vout_high = v(vout)[0]
let vout_low = v(vout)[last]
echo "vout_high = $&vout_high"
echo "vout_low = $&vout_low"
.endc
"""


def block_runs(env, level, op):
    """AC runs of every drive and the DC records, written to the level's folder."""
    folder = Path(env["SIGNOFF_DIR"]) / f"blocks_{level}"
    folder.mkdir(exist_ok=True)
    if set(SOURCES) != set(model_fit.DRIVES):
        raise BenchError(f"the block runs drive {', '.join(SOURCES)}, the fit reads {', '.join(model_fit.DRIVES)}")
    levels = {name: number(op[name]) for name in ("vss_dc", "vref", "vout", "g")}
    ac_runs = "".join(AC_RUN.format(drive=drive, source=SOURCES[drive], folder=folder.name) for drive in model_fit.DRIVES)
    body = BLOCKS.format(vdd=env["SIGNOFF_VDD"], ac_runs=ac_runs, buffer=flat_buffer(), r_load=number(R_LOAD),
                         sweep_low=number(op["vout"] - 0.4), sweep_high=number(op["vout"] + 0.4), **levels)
    deck = f"blocks_{level}"
    figures = simulate(deck, body, env)
    i_core, i_termination, high, low, i_load = need(
        figures, ["i_core_dc", "i_termination_dc", "i_core_high", "i_core_low", "i_load_dc"], deck)

    # The deck solves the operating point afresh, so allow ten times the search's tolerance.
    if max(abs(i_core), abs(i_termination)) > 10 * SEARCH_TOLERANCE:
        raise BenchError(f"{deck}: at the held levels the core's G current is {i_core * 1e9:.3g} nA and the "
                         f"termination error {i_termination * 1e9:.3g} nA, so they are not the search's operating point")

    g_high = float(env["SIGNOFF_VDD"]) - 0.2
    deck = f"range_{level}"
    vout_high, vout_low = need(simulate(deck, RANGE.format(vdd=env["SIGNOFF_VDD"], g_high=number(g_high),
                                                           buffer=flat_buffer(), **levels), env),
                               ["vout_high", "vout_low"], deck)
    dc = {"vdd": float(env["SIGNOFF_VDD"]), "vss_dc": op["vss_dc"], "vref": op["vref"], "vout": op["vout"],
          "g": op["g"], "fb": op["fb"], "pb": op["pb"], "vos": op["vos"], "i_vout": op["i_vout"],
          "i_load": i_load, "i_tail": (high - low) / 2, "vout_high": vout_high, "vout_low": vout_low,
          "g_high": g_high}
    (folder / "block_dc.txt").write_text("".join(f"{name} = {value:.10g}\n" for name, value in dc.items()))
    return folder


# the model's card

def large_signal(dc):
    """Operating-point levels and the output range, from the DC records."""
    if not 0 < dc["i_vout"] < dc["i_load"]:
        raise model_fit.FitError(f"the second stage's output current {dc['i_vout']:g} A and load current "
                                 f"{dc['i_load']:g} A leave M2 no current at the operating point")
    if not 0 < dc["i_tail"] < 1e-3:
        raise model_fit.FitError(f"the tail current from the VSENSE sweep is {dc['i_tail']:g} A")
    if not dc["vout_low"] < dc["vout"] < dc["vout_high"]:
        raise model_fit.FitError(f"the output range {dc['vout_low']:.3f} to {dc['vout_high']:.3f} V does not hold "
                                 f"the operating point {dc['vout']:.3f} V")
    return {"vdd_op": dc["vdd"], "vout_op": dc["vout"], "g_op": dc["g"], "vref_op": dc["vref"],
            "vos": dc["vos"], "i_tail": dc["i_tail"], "i_out_op": dc["i_vout"],
            "i_load_op": dc["i_load"], "vout_high": dc["vout_high"], "vout_low": dc["vout_low"],
            "g_low": 0.1, "g_high": dc["g_high"]}


def model_card(p):
    values = " ".join(f"{name}={value:.8g}" for name, value in p.items())
    return f".model beico_model beico {values}"


def write_card(path, p):
    path.write_text("".join(f"{name} = {value:.8g}\n" for name, value in p.items()))


# stimulus of the transistor and model transients
# VDD ramps up in 1 us, and the buffer settles until 20 us. VSS then takes the 50 mV steps with
# 200 ps edges of benches/gnd_step.sp, and from 40 us VREF steps from 0.3 V to 0.2 V, up to 0.45 V
# and down to 0.25 V with 1 ns edges.
VSS_STEPS = "pwl(0 0 20u 0 20.0002u 50m 25u 50m 25.0002u 0 30u 0 30.0002u -50m 35u -50m 35.0002u 0)"
VREF_STEPS = "pwl(0 0.3 40u 0.3 40.001u 0.2 42u 0.2 42.001u 0.45 44u 0.45 44.001u 0.25)"
STOP = "46u"

STIMULUS = f"""
vdd vdd 0 dc {{vdd}} ac 0 pwl(0 0 1u {{vdd}})
vss vss 0 dc 0 ac 1 {VSS_STEPS}
vref_source vref_source 0 dc 0.3 {VREF_STEPS}
rref vref_source vref 1k
cload vout 0 10p
rload vout 0 5k
"""

# output error, step peak and slew, in the transient's plot
TRANSIENT_FIGURES = """
* output error over the last microsecond before the VSS steps, input-referred
meas tran vout_settled avg v(vout) from=19u to=20u
meas tran vref_settled avg v(vref) from=19u to=20u
let output_error_mv = 1e3 * (vout_settled - 2 * vref_settled) / 2

* peak VOUT disturbance after the VSS edges, against its mean over the 5 us before them
let before = (time ge 15u) and (time le 20u)
let disturbance = abs(v(vout) - mean(v(vout) * before) / mean(before)) * 1e3
let step_peak_mv = vecmax(disturbance * (time ge 20u) * (time lt 40u))

* slew on the steps up to 0.45 V and down to 0.25 V
let slope = deriv(v(vout)) / 1e6
let slew_rise_v_per_us = vecmax(slope * (time gt 42u) * (time lt 44u))
let slew_fall_v_per_us = -vecmin(slope * (time gt 44u))
"""

TRANSIENT_ECHO = """
echo "output_error_mv = $&tran1.output_error_mv"
echo "step_peak_mv = $&tran1.step_peak_mv"
echo "slew_rise_v_per_us = $&tran1.slew_rise_v_per_us"
echo "slew_fall_v_per_us = $&tran1.slew_fall_v_per_us"
"""

TRANSIENT_NAMES = ["output_error_mv", "step_peak_mv", "slew_rise_v_per_us", "slew_fall_v_per_us"]

# complex VOUT at 1 MHz, per volt of the driven supply, by AC plot
AC_PLOTS = {"vss_0": "ac1", "vss_m50": "ac2", "vss_p50": "ac3", "vdd": "ac4"}


def complex_figures(figures, names, deck):
    values = need(figures, [f"{name}_{part}" for name in names for part in ("re", "im")], deck)
    return {name: complex(values[2 * n], values[2 * n + 1]) for n, name in enumerate(names)}


# transistors
# The largest step is 20 ns as in benches/gnd_step.sp. Every edge is a breakpoint, after which the
# step control resolves VOUT's response: 2 ns moved the slew by under 0.4 % and left the step peak
# and the output error as they were (this deck at tt and ff_hot).

TRANSISTORS = STIMULUS + """
.option keepopinfo
xdut vdd vss 0 vref vout vout beico

.control
save v(vout) v(vref) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]

* settle from the supply ramp, check the 5 us before the VSS steps, then step VSS and VREF
tran 10n {stop} 0 20n uic
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)
let outside = (time lt 15u) or (time gt 20u)
let tran_alive = alive(error, reference, m2, outside)
{transient_figures}

* run the AC at 1 MHz with VSS held at 0, -50 and +50 mV, then on VDD at equal grounds
ac lin 1 1meg 1meg
alter vss dc = -0.05
ac lin 1 1meg 1meg
alter vss dc = 0.05
ac lin 1 1meg 1meg
alter vss dc = 0
alter @vss[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg

* check the operating point of every AC run
foreach run 1 2 3 4
  setplot op$run
  let alive_here = alive_op(v(vout) - 2 * v(vref), @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids], @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids])
  let vout_here = v(vout)
end

setplot tran1
let op_alive = op1.alive_here and op2.alive_here and op3.alive_here and op4.alive_here
if tran_alive and op_alive
{transient_echo}
{response_echo}
else
  echo "no figure: the transistor buffer is not alive (transient check $&tran_alive, AC operating points $&op1.alive_here $&op2.alive_here $&op3.alive_here $&op4.alive_here with VOUT $&op1.vout_here, $&op2.vout_here, $&op3.vout_here and $&op4.vout_here V)"
end
.endc
"""

RESPONSE_ECHO = """
  let {name}_re = real({plot}.v(vout))
  let {name}_im = imag({plot}.v(vout))
  echo "{name}_re = $&{name}_re"
  echo "{name}_im = $&{name}_im"
"""


def transistor_runs(env):
    responses = "".join(RESPONSE_ECHO.format(name=name, plot=plot) for name, plot in AC_PLOTS.items())
    body = TRANSISTORS.format(vdd=env["SIGNOFF_VDD"], stop=STOP, transient_figures=TRANSIENT_FIGURES,
                              transient_echo=TRANSIENT_ECHO, response_echo=responses)
    figures = simulate("transistors", body, env)
    result = dict(zip(TRANSIENT_NAMES, need(figures, TRANSIENT_NAMES, "transistors")))
    result.update(complex_figures(figures, list(AC_PLOTS), "transistors"))
    return result


# the model at equal grounds: the transient, VSS and VDD at 1 MHz, and the loop gain at the VSENSE
# cut by voltage, then current, injection

MODEL_RUNS = STIMULUS + """
{card}
vinject vsense vout dc 0 ac 0
iinject 0 vsense dc 0 ac 0
nbuffer vdd vss 0 vref vout vsense beico_model

.control
pre_osdi {osdi}
save v(vout) v(vref) v(vsense) vinject#branch
set wr_singlescale
set wr_vecnames

* settle from the supply ramp, then step VSS and VREF
tran 1n {stop} 0 2n uic
{transient_figures}
{transient_echo}

* VSS, then VDD, at 1 MHz
ac lin 1 1meg 1meg
alter @vss[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
{response_echo}

* loop gain at the VSENSE cut
alter @vdd[acmag] = 0
alter @vinject[acmag] = 1
ac dec 20 10 10g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 10g
let va = ac3.v(vout)
let vb = ac3.v(vsense)
let ia = -ac4.vinject#branch
let ib = ia + 1
wrdata model_loop_vsense.dat va vb ia ib
echo "loop_written = 1"
.endc
"""

# the model with VSS held off VSSQ: VSS at 1 MHz
MODEL_LEVEL = """
{card}
vdd vdd 0 dc {vdd}
vss vss 0 dc {vss_dc} ac 1
vref_source vref_source 0 dc 0.3
rref vref_source vref 1k
cload vout 0 10p
rload vout 0 5k
nbuffer vdd vss 0 vref vout vout beico_model

.control
pre_osdi {osdi}
save v(vout)
ac lin 1 1meg 1meg
{response_echo}
.endc
"""


def model_runs(env, cards):
    result = {}
    for level, vss_dc in LEVELS.items():
        if level == "vss_0":
            continue
        deck = f"model_{level}"
        body = MODEL_LEVEL.format(card=model_card(cards[level]), vdd=env["SIGNOFF_VDD"], vss_dc=number(vss_dc),
                                  osdi=MODEL, response_echo=RESPONSE_ECHO.format(name=level, plot="ac1"))
        result.update(complex_figures(simulate(deck, body, env, include_cells=False), [level], deck))

    responses = "".join(RESPONSE_ECHO.format(name=name, plot=plot)
                        for name, plot in (("vss_0", "ac1"), ("vdd", "ac2")))
    body = MODEL_RUNS.format(card=model_card(cards["vss_0"]), vdd=env["SIGNOFF_VDD"], osdi=MODEL, stop=STOP,
                             transient_figures=TRANSIENT_FIGURES, transient_echo=TRANSIENT_ECHO,
                             response_echo=responses)
    figures = simulate("model", body, env, include_cells=False)
    result.update(zip(TRANSIENT_NAMES, need(figures, TRANSIENT_NAMES, "model")))
    result.update(complex_figures(figures, ["vss_0", "vdd"], "model"))
    need(figures, ["loop_written"], "model")
    frequency, vectors = loop_gain.read_cut(Path(env["SIGNOFF_DIR"]) / "model_loop_vsense.dat")
    cut = loop_gain.analyse("vsense", frequency, loop_gain.loop_gain(vectors))
    result.update(loop_gain.figures([cut]))
    return result


def percent(model, transistor, name):
    if transistor == 0 or not math.isfinite(transistor):
        raise BenchError(f"the transistor {name} is {transistor}, so the model's error on it has no meaning")
    return abs(100 * (model - transistor) / transistor)


def main():
    try:
        env = environment()
        if not MODEL.is_file():
            raise BenchError(f"{MODEL}: no compiled model; run make model")
        folder = Path(env["SIGNOFF_DIR"])

        # find each level's operating point, run the blocks there and fit the model
        cards, fit_rms = {}, {}
        start = (G_START, 2 * VREF)
        for level, vss_dc in LEVELS.items():
            if level != "vss_0":
                start = (cards["vss_0"]["g_op"] + vss_dc, cards["vss_0"]["vout_op"])
            op = operating_point(env, level, vss_dc, start)
            measurements = model_fit.read_runs(block_runs(env, level, op))
            parameters, rms = model_fit.fit(measurements, report=lambda line: print(f"model: {level} {line}", flush=True))
            print(f"model: {level} fit rms relative error {rms:.3g}", flush=True)
            parameters.update(large_signal(measurements.dc))
            write_card(folder / f"model_parameters_{level}.txt", parameters)
            cards[level], fit_rms[level] = parameters, rms

        # The equal-ground card is also the one that tools/model_records.py reads.
        write_card(folder / "model_parameters.txt", cards["vss_0"])

        # simulate the transistor buffer and the model
        transistor = transistor_runs(env)
        model = model_runs(env, cards)

        # compare the complex responses
        errors = {name: model_fit.compare(model[name], transistor[name]) for name in (*LEVELS, "vdd")}
        network = model_fit.buffer_response(cards["vss_0"], [1e6], "vss")[0]
        network_error = model_fit.compare(model["vss_0"], network)
        step_error = percent(model["step_peak_mv"], transistor["step_peak_mv"], "step peak")
        model_slew = min(model["slew_rise_v_per_us"], model["slew_fall_v_per_us"])
        transistor_slew = min(transistor["slew_rise_v_per_us"], transistor["slew_fall_v_per_us"])
        slew_error = percent(model_slew, transistor_slew, "slew")
    except (BenchError, model_fit.FitError, loop_gain.LoopError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # report
    result = {
        "rejection_error_db": abs(errors["vss_0"][0]),
        "phase_error_deg": abs(errors["vss_0"][1]),
        "rejection_error_vss_m50_db": abs(errors["vss_m50"][0]),
        "phase_error_vss_m50_deg": abs(errors["vss_m50"][1]),
        "rejection_error_vss_p50_db": abs(errors["vss_p50"][0]),
        "phase_error_vss_p50_deg": abs(errors["vss_p50"][1]),
        "vdd_rejection_error_db": abs(errors["vdd"][0]),
        "vdd_phase_error_deg": abs(errors["vdd"][1]),
        "step_peak_error_pct": step_error,
        "slew_error_pct": slew_error,
        "offset_error_mv": abs(model["output_error_mv"] - transistor["output_error_mv"]),
        "network_error_db": abs(network_error[0]),
        "network_phase_deg": abs(network_error[1]),
        "rejection_1mhz_db": -20 * math.log10(abs(model["vss_0"])),
        "transistor_rejection_db": -20 * math.log10(abs(transistor["vss_0"])),
        "model_phase_deg": math.degrees(cmath.phase(model["vss_0"])),
        "transistor_phase_deg": math.degrees(cmath.phase(transistor["vss_0"])),
        "dc_gain_db": model["dc_gain_db"],
        "ugf_mhz": model["ugf_mhz"],
        "phase_margin_deg": model["phase_margin_deg"],
        "slew_v_per_us": model_slew,
        "transistor_slew_v_per_us": transistor_slew,
        "step_peak_mv": model["step_peak_mv"],
        "transistor_step_peak_mv": transistor["step_peak_mv"],
        "offset_mv": model["output_error_mv"],
        "transistor_offset_mv": transistor["output_error_mv"],
        "fit_rms": max(fit_rms.values()),
    }
    for name, value in result.items():
        print(f"{name} = {value:.4g}")

    # complex VOUT at 1 MHz, per volt of VSS at each level and of VDD
    for source, figures in (("model", model), ("transistor", transistor)):
        for name in (*LEVELS, "vdd"):
            print(f"{source}_{name}_re = {figures[name].real:.6g}")
            print(f"{source}_{name}_im = {figures[name].imag:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
