#!/usr/bin/env python3
"""BEICO model testbench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop_gain  # noqa: E402
import model_fit  # noqa: E402

MODEL = ROOT / "build" / "model" / "beico.osdi"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)

# receiver termination and reference feed of the row testbenches
LOAD = """
vref_source vref_source 0 dc 0.3
rref vref_source vref 1k
cload vout 0 10p
rload vout 0 5k
"""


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


# transistors: closed-loop operating point and ground rejection at 1 MHz

TRANSISTORS = LOAD + """
.option keepopinfo
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 dc 0 ac 1
xdut vdd vss 0 vref vout vout beico

.control
save v(vout) v(vref) v(xdut.g) v(xdut.xbuffer.fb) v(xdut.xbuffer.pb) @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]

* settle from the supply ramp and check the last 5 us
tran 10n 20u 0 20n uic
let reference = @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids]
let error = v(vout) - 2 * v(vref)
let outside = time lt 15u
let tran_alive = alive(error, reference, m2, outside)

* run the AC at 1 MHz and check its operating point
ac lin 1 1meg 1meg
setplot op1
let op_alive = alive_op(v(vout) - 2 * v(vref), @n.xdut.xbuffer.xref.xmn1.nsg13_lv_nmos[ids], @n.xdut.xbuffer.xstage2.xm2.nsg13_lv_nmos[ids])
if tran1.tran_alive and op_alive
  let op_vout = v(vout)
  let op_g = v(xdut.g)
  let op_fb = v(xdut.xbuffer.fb)
  let op_pb = v(xdut.xbuffer.pb)
  let op_vref = v(vref)
  echo "op_vout = $&op_vout"
  echo "op_g = $&op_g"
  echo "op_fb = $&op_fb"
  echo "op_pb = $&op_pb"
  echo "op_vref = $&op_vref"
  setplot ac1
  let transistor_rejection_db = -20 * log10(abs(v(vout)))
  echo "transistor_rejection_db = $&transistor_rejection_db"
else
  echo "no figure: the transistor buffer is not alive (transient check $&tran1.tran_alive, AC operating point check $&op_alive)"
end
.endc
"""


# blocks held at the closed-loop operating point, one port driven at a time
# The blocks are wired as in beico_cut, with its wire loads, but at the top level of the deck, so
# that PB and FB are nets that a source can reach.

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


BLOCKS = """
vdd vdd 0 dc {vdd}
vss vss 0 dc 0 ac 0
vref vref 0 dc {op_vref} ac 0
vsense vsense 0 dc {op_vout} ac 0
vgc g_core 0 dc {op_g} ac 0
vgs g_stage2 0 dc {op_g} ac 0
vout vout 0 dc {op_vout} ac 0
ipb 0 pb dc 0 ac 0
{buffer}

.control
save i(vgc) i(vgs) i(vout) i(vsense) v(fb) v(pb)
set wr_singlescale
set wr_vecnames

* operating point; the core's G current must be near zero there
op
let i_core_dc = -i(vgc)
let i_vout_dc = i(vout)
echo "i_core_dc = $&i_core_dc"
echo "i_vout_dc = $&i_vout_dc"
{ac_runs}
* tail current: the core's G current at both ends of a VSENSE sweep
dc vsense {sweep_low} {sweep_high} 5m
let i_core = -i(vgc)
let i_core_high = vecmax(i_core)
let i_core_low = vecmin(i_core)
echo "i_core_high = $&i_core_high"
echo "i_core_low = $&i_core_low"

* load current with M2 cut off
alter vgs dc = 0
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
wrdata block_{drive}.dat i_g_core i_g_stage2 i_vout i_vsense v_fb v_pb
alter @{source}[acmag] = 0
"""

SOURCES = {"vss": "vss", "vref": "vref", "vsense": "vsense", "g_core": "vgc", "g_stage2": "vgs",
           "vout": "vout", "pb": "ipb"}

# output range: the second stage's G swept with the receiver termination and the divider on VOUT
RANGE = """
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vref vref 0 dc {op_vref}
vgc g_core 0 dc {op_g}
vgs g_stage2 0 dc {op_g}
cload vout 0 10p
rload vout 0 5k
vsense vsense vout 0
{buffer}

.control
dc vgs 0 {g_high} 5m
let last = length(v(vout)) - 1
let vout_high = v(vout)[0]
let vout_low = v(vout)[last]
echo "vout_high = $&vout_high"
echo "vout_low = $&vout_low"
.endc
"""


def block_runs(env, op):
    ac_runs = "".join(AC_RUN.format(drive=drive, source=source) for drive, source in SOURCES.items())
    body = BLOCKS.format(vdd=env["SIGNOFF_VDD"], ac_runs=ac_runs, buffer=flat_buffer(), sweep_low=op["op_vout"] - 0.4,
                         sweep_high=op["op_vout"] + 0.4, **op)
    figures = simulate("blocks", body, env)
    i_core, i_vout, high, low, i_load = need(
        figures, ["i_core_dc", "i_vout_dc", "i_core_high", "i_core_low", "i_load_dc"], "blocks")
    if abs(i_core) > 1e-6:
        raise BenchError(f"blocks: the core's G current at the operating point is {i_core * 1e6:.3g} uA, "
                         "so the held levels are not the closed loop's")
    g_high = float(env["SIGNOFF_VDD"]) - 0.2
    vout_high, vout_low = need(simulate("range", RANGE.format(vdd=env["SIGNOFF_VDD"], g_high=g_high, buffer=flat_buffer(), **op), env),
                               ["vout_high", "vout_low"], "range")
    dc = {"vdd": float(env["SIGNOFF_VDD"]), "vref": op["op_vref"], "vout": op["op_vout"], "g": op["op_g"],
          "fb": op["op_fb"], "pb": op["op_pb"], "i_vout": i_vout, "i_load": i_load,
          "i_tail": (high - low) / 2, "vout_high": vout_high, "vout_low": vout_low, "g_high": g_high}
    (Path(env["SIGNOFF_DIR"]) / "block_dc.txt").write_text("".join(f"{name} = {value:.10g}\n" for name, value in dc.items()))


# the model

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
            "vos": dc["fb"] - dc["vref"], "i_tail": dc["i_tail"], "i_out_op": dc["i_vout"],
            "i_load_op": dc["i_load"], "vout_high": dc["vout_high"], "vout_low": dc["vout_low"],
            "g_low": 0.1, "g_high": dc["g_high"]}


def model_card(p):
    values = " ".join(f"{name}={value:.8g}" for name, value in p.items())
    return f".model beico_model beico {values}"


MODEL_RUNS = """
{card}
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 dc 0 ac 1
vref_source vref_source 0 dc 0.3 pwl(0 0.3 {low_at}u 0.3 {low_at_edge}u 0.2 {rise_at}u 0.2 {rise_at_edge}u 0.45 {fall_at}u 0.45 {fall_at_edge}u 0.25)
rref vref_source vref 1k
cload vout 0 10p
rload vout 0 5k
vinject vsense vout dc 0 ac 0
iinject 0 vsense dc 0 ac 0
nbuffer vdd vss 0 vref vout vsense beico_model

.control
pre_osdi {osdi}
save v(vout) v(vref) v(vsense) vinject#branch
set wr_singlescale
set wr_vecnames

* settle from the supply ramp, then step VREF down to 0.2 V, up by 0.25 V and down by 0.2 V
tran 1n {stop}u 0 2n uic
meas tran vout_settled find v(vout) at={settled_at}u
meas tran vref_settled find v(vref) at={settled_at}u
meas tran vout_low find v(vout) at={rise_at}u
let offset_mv = 1e3 * (vout_settled - 2 * vref_settled)
echo "offset_mv = $&offset_mv"
let rising = (time gt {rise_at}u) and (time lt {fall_at}u)
let falling = time gt {fall_at}u
let slope = deriv(v(vout))
let slew_rise = vecmax(slope * rising) / 1e6
let slew_fall = -vecmin(slope * falling) / 1e6
echo "slew_rise_v_per_us = $&slew_rise"
echo "slew_fall_v_per_us = $&slew_fall"

* ground rejection at 1 MHz
ac lin 1 1meg 1meg
let rejection_1mhz_db = -20 * log10(abs(v(vout)))
echo "rejection_1mhz_db = $&rejection_1mhz_db"

* loop gain at the VSENSE cut by voltage, then current, injection
alter @vss[acmag] = 0
alter @vinject[acmag] = 1
ac dec 20 10 10g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 10g
let va = ac2.v(vout)
let vb = ac2.v(vsense)
let ia = -ac3.vinject#branch
let ib = ia + 1
wrdata model_loop_vsense.dat va vb ia ib
echo "loop_written = 1"
.endc
"""


def model_runs(env, p):
    timing = {"settled_at": 19.9, "low_at": 20, "low_at_edge": 20.001, "rise_at": 25, "rise_at_edge": 25.001,
              "fall_at": 30, "fall_at_edge": 30.001, "stop": 35}
    body = MODEL_RUNS.format(card=model_card(p), vdd=env["SIGNOFF_VDD"], osdi=MODEL, **timing)
    figures = simulate("model", body, env)
    need(figures, ["offset_mv", "slew_rise_v_per_us", "slew_fall_v_per_us", "rejection_1mhz_db", "loop_written"], "model")
    frequency, vectors = loop_gain.read_cut(Path(env["SIGNOFF_DIR"]) / "model_loop_vsense.dat")
    cut = loop_gain.analyse("vsense", frequency, loop_gain.loop_gain(vectors))
    loop = loop_gain.figures([cut])
    return figures, loop


def main():
    try:
        env = environment()
        if not MODEL.is_file():
            raise BenchError(f"{MODEL}: no compiled model; run make model")

        # simulate the transistor buffer
        op = simulate("transistors", TRANSISTORS, env)
        need(op, ["op_vout", "op_g", "op_fb", "op_pb", "op_vref", "transistor_rejection_db"], "transistors")

        # simulate the blocks and fit the model
        block_runs(env, op)
        measurements = model_fit.read_runs(env["SIGNOFF_DIR"])
        parameters, rms = model_fit.fit(measurements, report=lambda line: print(f"model: {line}", flush=True))
        print(f"model: fit rms relative error {rms:.3g}")
        parameters.update(large_signal(measurements.dc))
        (Path(env["SIGNOFF_DIR"]) / "model_parameters.txt").write_text(
            "".join(f"{name} = {value:.8g}\n" for name, value in parameters.items()))

        # simulate the model and check it against the fitted network
        figures, loop = model_runs(env, parameters)
        network = float(model_fit.ground_rejection_db(parameters, [1e6])[0])
        if abs(network - figures["rejection_1mhz_db"]) > 0.3:
            raise BenchError(f"the Verilog-A model gives {figures['rejection_1mhz_db']:.2f} dB at 1 MHz where its "
                             f"fitted network gives {network:.2f} dB")
    except (BenchError, model_fit.FitError, loop_gain.LoopError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # report
    transistor = op["transistor_rejection_db"]
    result = {
        "rejection_error_db": abs(figures["rejection_1mhz_db"] - transistor),
        "rejection_1mhz_db": figures["rejection_1mhz_db"],
        "transistor_rejection_db": transistor,
        "dc_gain_db": loop["dc_gain_db"],
        "ugf_mhz": loop["ugf_mhz"],
        "phase_margin_deg": loop["phase_margin_deg"],
        "slew_v_per_us": min(figures["slew_rise_v_per_us"], figures["slew_fall_v_per_us"]),
        "offset_mv": figures["offset_mv"],
        "fit_rms": rms,
    }
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
