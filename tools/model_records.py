#!/usr/bin/env python3
"""Long records on the Verilog-A model, written to doc/model_records.rst.

Fits the model at the five corners with the model testbench (signoff sim signoff/beico.toml model),
then runs the fitted model at each corner: ground rejection from 1 kHz to 1 GHz, the 50 mV VSS
steps of the ground-step testbench, slew on large VREF steps and the output range on a VREF sweep.
The transistor testbenches gnd_ac and gnd_step run beside it for comparison. Tables of the curves go
to build/model/records/CORNER/ for tools/plots.py. The script exits non-zero when a run fails or
gives no figure; a figure outside a limit is recorded, not raised.
"""
import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from runstate import describe

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT = ROOT / "build" / "model" / "records"
RECORD = ROOT / "doc" / "model_records.rst"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
JOBS = 3

TERMINATION = """
cload vout 0 10p
rload vout 0 5k
nbuffer vdd vss 0 vref vout vout beico_model
"""

REJECTION = """
vdd vdd 0 dc {vdd}
vss vss 0 dc 0 ac 1
vref_source vref_source 0 dc 0.3
rref vref_source vref 1k
{termination}
.control
pre_osdi {osdi}
ac dec 20 1k 1g
let rejection_db = -20 * log10(abs(v(vout)))
set wr_singlescale
wrdata rejection.dat rejection_db
echo "written = 1"
.endc
"""

VSS_STEP = """
vdd vdd 0 dc {vdd}
vss vss 0 pwl(0 0 20u 0 20.0002u 50m 25u 50m 25.0002u 0 30u 0 30.0002u -50m 35u -50m 35.0002u 0)
vref_source vref_source 0 dc 0.3
rref vref_source vref 1k
{termination}
.control
pre_osdi {osdi}
tran 1n 40u 15u 20p
set wr_singlescale
wrdata vss_step.dat v(vout) v(vss)
echo "written = 1"
.endc
"""

SLEW = """
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vref_source vref_source 0 pwl(0 0.3 20u 0.3 20.001u 0.2 25u 0.2 25.001u 0.45 30u 0.45 30.001u 0.25)
rref vref_source vref 1k
{termination}
.control
pre_osdi {osdi}
tran 1n 35u 15u 1n
set wr_singlescale
wrdata slew.dat v(vout) v(vref)
echo "written = 1"
.endc
"""

RANGE = """
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vref_source vref_source 0 dc 0.3
rref vref_source vref 1k
{termination}
.control
pre_osdi {osdi}
dc vref_source 0.005 0.66 0.005
set wr_singlescale
wrdata range.dat v(vout) v(vref)
echo "written = 1"
.endc
"""


def simulate(folder, name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* BEICO model record, {name}\n.option reltol=1e-4 method=gear\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if bench.ERROR.search(line)]
    if done.returncode or errors or "written = 1" not in log:
        sys.exit(f"{folder.name} {name}: ngspice failed: {(errors or ['no table written'])[0]}; see {folder / name}.log")


def table(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns:
        sys.exit(f"{path}: expected {columns} columns")
    return data


def signoff_sim(bench_name, tag):
    out = OUT / tag
    command = ["signoff", "sim", "signoff/beico.toml", bench_name, "--corner", ",".join(CORNERS), "-j", str(JOBS),
               "--samples", "0", "--out", str(out)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout.strip())
    if done.returncode not in (0, 1) or "gave no value" in done.stdout:
        sys.exit(f"{bench_name}: signoff sim failed\n{done.stdout}\n{done.stderr}")
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(rf"{bench_name} (\w+): (.*)", line)
        if match:
            values[match[1]] = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", match[2])}
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        sys.exit(f"{bench_name}: no figures at {', '.join(missing)}")
    return out / "spec" / bench_name, values


def parameters(folder):
    p = {}
    for line in (folder / "model_parameters.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        p[name.strip()] = float(value)
    return p


def record_corner(corner, fit_folder):
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    p = parameters(fit_folder / corner)
    card = bench.model_card(p) + "\n" + TERMINATION
    values = {"osdi": bench.MODEL, "vdd": p["vdd_op"], "termination": card}
    print(f"{corner}: rejection sweep, VSS steps, slew and output range on the model", flush=True)
    for name, body in (("rejection", REJECTION), ("vss_step", VSS_STEP), ("slew", SLEW), ("range", RANGE)):
        simulate(folder, name, body.format(**values))
    result = {}

    # ground rejection across the band
    data = table(folder / "rejection.dat", 2)
    frequency, rejection = data[:, 0], data[:, 1]
    for label, where in (("1k", 1e3), ("1m", 1e6), ("10m", 1e7), ("100m", 1e8), ("1g", 1e9)):
        result[f"rejection_{label}_db"] = float(np.interp(np.log10(where), np.log10(frequency), rejection))
    result["rejection_least_db"] = float(rejection.min())
    result["rejection_least_mhz"] = float(frequency[rejection.argmin()] / 1e6)
    write_csv(folder / "rejection.csv", ["frequency_hz", "rejection_db"], zip(frequency, rejection))

    # VSS steps: peak disturbance after each edge
    data = table(folder / "vss_step.dat", 3)
    time, vout = data[:, 0], data[:, 1]
    before = vout[(time > 19e-6) & (time < 20e-6)].mean()
    peaks = []
    for start in (20e-6, 25e-6, 30e-6, 35e-6):
        window = (time >= start) & (time < start + 5e-6)
        peaks.append(float(np.abs(vout[window] - before).max() * 1e3))
    result["step_peak_mv"] = max(peaks)
    write_csv(folder / "vss_step.csv", ["time_s", "vout_v", "vss_v"], zip(time, vout, data[:, 2]))

    # slew and 1 % settling after the large steps
    data = table(folder / "slew.dat", 3)
    time, vout = data[:, 0], data[:, 1]
    slope = np.gradient(vout, time)
    rising = (time > 25e-6) & (time < 30e-6)
    falling = time > 30e-6
    result["slew_rise_v_per_us"] = float(slope[rising].max() / 1e6)
    result["slew_fall_v_per_us"] = float(-slope[falling].min() / 1e6)
    for label, start, stop in (("rise", 25e-6, 30e-6), ("fall", 30e-6, 35e-6)):
        window = (time > start) & (time < stop)
        final = vout[window][-1]
        away = np.nonzero(np.abs(vout[window] - final) > 0.01 * abs(final))[0]
        result[f"settle_{label}_ns"] = float((time[window][away[-1] + 1] - start) * 1e9) if away.size else 0.0
    write_csv(folder / "slew.csv", ["time_s", "vout_v", "vref_v"], zip(time, vout, data[:, 2]))

    # output range: VOUT within 12 mV of 2 VREF
    data = table(folder / "range.dat", 3)
    vout, vref = data[:, 1], data[:, 2]
    tracking = np.abs(vout - 2 * vref) < 12e-3
    if not tracking.any():
        sys.exit(f"{corner}: the model never tracks 2 VREF on the sweep")
    result["range_low_v"] = float(vout[tracking].min())
    result["range_high_v"] = float(vout[tracking].max())
    write_csv(folder / "range.csv", ["vref_v", "vout_v"], zip(vref, vout))
    return result


def write_csv(path, header, rows):
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def rows_table(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for n, row in enumerate(rows):
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def main():
    commit = describe()
    OUT.mkdir(parents=True, exist_ok=True)
    fit_folder, fitted = signoff_sim("model", "fit")
    _, ground = signoff_sim("gnd_ac", "gnd_ac")
    _, step = signoff_sim("gnd_step", "gnd_step")
    records = {corner: record_corner(corner, fit_folder) for corner in CORNERS}

    def row(label, values, form="{:.1f}"):
        return [label] + [form.format(values[corner]) for corner in CORNERS]

    header = ["figure"] + CORNERS
    sections = [
        rows_table("Ground rejection of the model (dB), VSS to VOUT", [header] + [
            row(f"at {label}", {c: records[c][f"rejection_{key}_db"] for c in CORNERS})
            for label, key in (("1 kHz", "1k"), ("1 MHz", "1m"), ("10 MHz", "10m"), ("100 MHz", "100m"), ("1 GHz", "1g"))
        ] + [
            row("least, 1 kHz to 1 GHz", {c: records[c]["rejection_least_db"] for c in CORNERS}),
            row("where the least lies (MHz)", {c: records[c]["rejection_least_mhz"] for c in CORNERS}, "{:.0f}"),
            row("transistors at 1 MHz (gnd_ac)", {c: ground[c]["rejection_1mhz_db"] for c in CORNERS}),
            row("transistors at 10 MHz (gnd_ac)", {c: ground[c]["rejection_10mhz_db"] for c in CORNERS}),
            row("model agreement at 1 MHz (model bench)", {c: fitted[c]["rejection_error_db"] for c in CORNERS}, "{:.2f}"),
        ]),
        rows_table("VSS steps of 50 mV with 200 ps edges, peak on VOUT (mV)", [header,
            row("model", {c: records[c]["step_peak_mv"] for c in CORNERS}),
            row("transistors (gnd_step)", {c: step[c]["peak_mv"] for c in CORNERS})]),
        rows_table("Large VREF steps on the model (VREF 0.2 to 0.45 V and 0.45 to 0.25 V)", [header,
            row("slew, rising (V/us)", {c: records[c]["slew_rise_v_per_us"] for c in CORNERS}),
            row("slew, falling (V/us)", {c: records[c]["slew_fall_v_per_us"] for c in CORNERS}),
            row("1 % settling, rising (ns)", {c: records[c]["settle_rise_ns"] for c in CORNERS}, "{:.0f}"),
            row("1 % settling, falling (ns)", {c: records[c]["settle_fall_ns"] for c in CORNERS}, "{:.0f}")]),
        rows_table("Output range of the model, VOUT within 12 mV of 2 VREF on a VREF sweep (V)", [header,
            row("lowest VOUT", {c: records[c]["range_low_v"] for c in CORNERS}, "{:.3f}"),
            row("highest VOUT", {c: records[c]["range_high_v"] for c in CORNERS}, "{:.3f}")]),
    ]
    least = min(records[c]["rejection_least_db"] for c in CORNERS)
    text = f"""Model records
=============

These records were made with ``make model-records`` on {commit}. The model was fitted at each
corner by the model testbench (``signoff sim signoff/beico.toml model``) from block runs with the
extracted core, and each record below was then run on the fitted model with the receiver
termination (10 pF in parallel with 5 kOhm) and VREF fed through 1 kOhm. The transistor rows come
from ``signoff sim signoff/beico.toml gnd_ac`` and ``gnd_step`` in the same record run.

The model is a small-signal network around the operating point of the block runs, with the pair's
tanh slew limit, M2's cut-off, a clamp on G and a clamp of VOUT at the output range that the
second stage's G sweep gave. Its output range and large steps therefore follow those fitted limits
and not the transistors' own large-signal behaviour, and its VSS steps are the small-signal response
to a 50 mV step.

The least rejection of the model from 1 kHz to 1 GHz is {least:.1f} dB. The specification judges
ground rejection at 1 MHz (at least 36 dB) and, as a stretch row, at 10 MHz (at least 20 dB),
and sets no limit at other frequencies.

"""
    RECORD.write_text(text + "\n\n".join(sections) + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
