#!/usr/bin/env python3
"""BEICO datasheet records."""
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from runstate import describe

CONFIG = "signoff/datasheet.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT = Path("build/signoff/datasheet.records")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")
JOBS = 3

# benches in order, with their corners and the figures shown
BENCHES = {
    "noise": {
        "title": "Output noise",
        "corners": ["tt"],
        "figures": [("density_1khz_nv", "1 kHz (nV/rtHz)"), ("density_100khz_nv", "100 kHz (nV/rtHz)"),
                    ("density_1mhz_nv", "1 MHz (nV/rtHz)"), ("integrated_uv", "1 kHz to 100 MHz (uV rms)"),
                    ("rppd_thermal_ratio", "rppd density / 4kTR")],
    },
    "vdd_ac": {
        "title": "Supply rejection",
        "corners": CORNERS,
        "figures": [("rejection_1mhz_db", "1 MHz (dB)"), ("rejection_10mhz_db", "10 MHz (dB)")],
    },
    "ramps": {
        "title": "Start-up on supply ramps",
        "corners": CORNERS,
        "runs": [("ramps", ["1", "10"]), ("slow_ramp", ["1000"])],
        "figures": [("settle_us", "settling from 0 (us)"),
                    ("settle_after_ramp_us", "settling from ramp end (us)"),
                    ("overshoot_mv", "overshoot (mV)")],
    },
    "short": {
        "title": "Output short-circuit current",
        "corners": CORNERS,
        "figures": [("source_ma", "to VSSQ, sourced (mA)"), ("sink_ma", "to VDD, sunk (mA)"),
                    ("vout_shorted_ground_mv", "VOUT to VSSQ (mV)"),
                    ("vout_shorted_supply_v", "VOUT to VDD (V)")],
    },
}


def limits():
    """Rows of the configuration as (bench, figure, ramp values or None, min, max)."""
    config = tomllib.loads(Path(CONFIG).read_text())
    rows = []
    for row in config.get("spec", []):
        bench, name = row["figure"].split(".")
        ramps = row.get("at", {}).get("ramp_us")
        shown = None if ramps is None else {f"{float(value):g}" for value in ramps}
        rows.append((bench, name, shown, row.get("min"), row.get("max")))
    return rows


def command_for(name, corner, ramps=None):
    command = ["signoff", "sim", CONFIG, name, "--corner", corner, "-j", str(JOBS),
               "--out", str(OUT / name / corner)]
    if ramps:
        command += ["--at", "ramp_us=" + ",".join(ramps)]
    return command


def read_run(folder):
    """Figures and the 'no figure' message of one run folder."""
    values, message = {}, None
    log = folder / "run.log"
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            text = line.strip()
            match = FIGURE.match(text)
            if match:
                values[match.group(1)] = float(match.group(2))
            elif text.startswith("no figure"):
                message = text
    return values, message


def run(name, corner, ramps=None):
    """Run one bench at one corner; returns [(label, ramp, values, message)], one for each run."""
    command = command_for(name, corner, ramps)
    print(" ".join(command), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    summary = [line for line in result.stdout.splitlines() if line.startswith(f"{name} {corner}")]
    for line in summary:
        print(f"  {line}", flush=True)
    print(f"  {seconds:.1f} s, exit {result.returncode}", flush=True)

    # fall back on signoff's own lines when the run folder says nothing
    failure = None
    if result.returncode != 0 or not summary:
        failure = " ".join((result.stdout + result.stderr).split())[:300] or f"signoff sim exited {result.returncode}"
    folder = OUT / name / corner / "spec" / name
    runs = []
    for value in ramps or [None]:
        if value is None:
            run_folder, label = folder / corner, corner
        else:
            found = [path for path in folder.glob(f"{corner}_ramp_us_*")
                     if float(path.name.rsplit("_", 1)[1]) == float(value)]
            run_folder = found[0] if found else folder / f"{corner}_ramp_us_{value}"
            label = f"{corner}, {value} us"
        values, message = read_run(run_folder)
        runs.append((label, value, values, message or failure or f"no run log in {run_folder}"))
    return runs, seconds


def table(bench, runs, rows):
    names = BENCHES[bench]["figures"]
    first = "corner, ramp" if "runs" in BENCHES[bench] else "corner"
    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {first}"]
    lines += [f"     - {label}" for _, label in names]
    misses, absent = [], 0
    for label, ramp, values, message in runs:
        lines.append(f"   * - {label}")
        for name, _ in names:
            if name not in values:
                lines.append("     - missed")
                misses.append(f"{bench} at {label}: {name} missed ({message})")
                absent += 1
                continue
            value = values[name]
            text = f"{value:.4g}"
            for row_bench, row_name, ramps, low, high in rows:
                if (row_bench, row_name) != (bench, name) or (ramps is not None and (ramp is None or f"{float(ramp):g}" not in ramps)):
                    continue
                if (low is not None and value < low) or (high is not None and value > high):
                    text += " (missed)"
                    misses.append(f"{bench} at {label}: {name} = {value:.4g}, outside its row")
            lines.append(f"     - {text}")
    return lines + [""], misses, absent


def main():
    rows = limits()
    state = describe()
    doc = ["Datasheet records", "=================", "",
           "BEICO holds VOUT at twice VREF (0.6 V) from VDD, driving 10 pF in parallel with 5 kOhm to",
           "VSSQ, with VREF fed through 1 kOhm from 0.3 V. The tables below are its datasheet figures from",
           f"transistors, written by tools/datasheet_records.py (``make datasheet-records``) on {state}.",
           "Each comes from ``signoff sim signoff/datasheet.toml BENCH --corner CORNER``, with beico_core",
           "extracted (parasitics \"c\") and beico_ref, beico_stage2 and beico_divider from their schematics.",
           "Every bench proves that the buffer is alive before it prints a figure, and a figure that a run",
           "did not print is shown as missed.", ""]
    notes = {
        "noise": ["The noise is taken from ``.noise`` at the operating point, checked against the",
                  "transient-settled one, with the reference's 1 kOhm and the 5 kOhm termination noiseless.",
                  "The noise bench is run at tt only. The last column checks that rppd makes thermal noise:",
                  "a lone rppd unit's density at 10 kHz over 4kTR, which must lie within 5 % of 1."],
        "vdd_ac": ["VDD alone carries the AC drive, with VSS held at VSSQ, and the operating point of the AC",
                   "run is checked as in the ground-rejection bench."],
        "ramps": ["VDD ramps from 0 to its corner value over 1 us, 10 us and 1 ms. Settling is the time until",
                  "VOUT stays within 1 % of its value 30 us after the ramp, counted from time 0 and from the",
                  "end of the ramp. A negative time from the end of the ramp means that VOUT settles while",
                  "VDD is still rising. The start-up row of signoff/datasheet.toml holds the time from 0 to",
                  "15 us on the 1 us and 10 us ramps. The 1 ms ramp runs the same deck as the bench",
                  "slow_ramp, which no row judges. Each run writes VDD and VOUT to ramps.dat in its folder",
                  f"under {OUT}/ramps/ and {OUT}/slow_ramp/."],
        "short": ["VOUT is shorted through 10 Ohm to VSSQ and, in a second run, to VDD, 20 us after power-up.",
                  "The current is read 10 us later, when it has held within 1 % over the last 2 us."],
    }
    misses, absent = [], 0
    timings = []
    for bench, setup in BENCHES.items():
        print(f"{bench}: {len(setup['corners'])} corner(s)", flush=True)
        plan = setup.get("runs", [(bench, None)])
        results = {}
        for corner in setup["corners"]:
            for name, ramps in plan:
                found, seconds = run(name, corner, ramps)
                results.setdefault(corner, []).extend(found)
                timings.append(f"{name} {corner}: {seconds:.1f} s")
        runs = [item for corner in setup["corners"] for item in results[corner]]
        title = setup["title"]
        commands = [" ".join(command_for(name, "CORNER", ramps)[:6] + (["--at", "ramp_us=" + ",".join(ramps)] if ramps else []))
                    for name, ramps in plan]
        command = "`` and ``".join(commands)
        lines, missed, lost = table(bench, runs, rows)
        doc += [title, "-" * len(title), ""] + notes[bench] + ["", f"Made with ``{command}``.", ""] + lines
        misses += missed
        absent += lost

    doc += ["Misses", "------", ""]
    doc += [f"- {text}" for text in misses] if misses else ["Every figure above was printed, and none misses a row."]
    Path("doc/datasheet_records.rst").write_text("\n".join(doc) + "\n")
    print("\n".join(timings))
    print(f"wrote doc/datasheet_records.rst, {len(misses)} misses, {absent} figures not printed")

    # fail on a figure that was not printed; a figure outside its row is only recorded
    if absent:
        sys.exit(1)


if __name__ == "__main__":
    main()
