#!/usr/bin/env python3
"""Mismatch draws at ff_hot with VSS held 50 mV above VSSQ; writes doc/draws_ff_hot.rst.

Runs gnd_ac and loop over the same fixed-seed samples and records every draw, the count under each
locked limit and the worst. A draw that gives no figure is recorded and makes the script exit
non-zero. A sample count other than 100 is a trial and writes build/draws_ff_hot/draws_ff_hot.rst.
"""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from runstate import describe

CONFIG = "signoff/beico.toml"
CORNER = "ff_hot"
VSS_DC = "0.05"
VOUT_WINDOW = "0.06"
SAMPLES = 100
JOBS = 3
OUT = Path("build/draws_ff_hot")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.MULTILINE)

# figures recorded, with the locked row that judges each
FIGURES = [("gnd_ac", "rejection_1mhz_db", "ground_rejection", "1 MHz rejection (dB)"),
           ("loop", "dc_gain_db", "loop_gain", "loop gain (dB)"),
           ("loop", "phase_margin_deg", "phase_margin", "phase margin (deg)")]


def limits():
    """The locked minimum of each row in FIGURES."""
    rows = {row["name"]: row for row in tomllib.loads(Path("signoff/beico.limits.toml").read_text())["spec"]}
    found = {}
    for bench, name, row, _ in FIGURES:
        if rows[row]["figure"] != f"{bench}.{name}" or "min" not in rows[row]:
            sys.exit(f"row {row} does not hold a minimum of {bench}.{name}")
        found[name] = rows[row]["min"]
    return found


def run(bench, samples, jobs, seed):
    out = OUT / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(samples),
               "--at", f"vss_dc={VSS_DC}", "--at", f"vout_window={VOUT_WINDOW}", "-j", str(jobs),
               "--out", str(out)]
    if seed is not None:
        command += ["--seed", str(seed)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)

    # a missed row exits 1; anything else is a failed tool
    if result.returncode not in (0, 1):
        sys.exit(f"{bench}: signoff sim exited {result.returncode}\n{result.stdout}\n{result.stderr}")
    return command, out / "spec" / bench


def read_draw(folder):
    """The seed of one sample's deck and every figure that its logs print."""
    deck = folder / "run.sp"
    if not deck.is_file():
        return None, {}
    match = SEED.search(deck.read_text(errors="replace"))
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                found = FIGURE.match(line.strip())
                if found:
                    values[found.group(1)] = float(found.group(2))
    return (int(match.group(1)) if match else None), values


def main():
    parser = argparse.ArgumentParser(description="Record mismatch draws at ff_hot with VSS held +50 mV.")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, help="another draw of samples, as signoff sim --seed")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="cores for signoff sim")
    options = parser.parse_args()
    record = Path("doc/draws_ff_hot.rst") if options.samples == SAMPLES else OUT / "draws_ff_hot.rst"
    bounds = limits()
    state = describe()

    # run both benches over the same samples
    draws = {number: {} for number in range(1, options.samples + 1)}
    seeds = {}
    commands = []
    for bench in ("gnd_ac", "loop"):
        command, folder = run(bench, options.samples, options.jobs, options.seed)
        commands.append(" ".join(command))
        for number in draws:
            seed, values = read_draw(folder / f"{CORNER}_vout_window_{VOUT_WINDOW}_vss_dc_{VSS_DC}_sample_{number}")
            if seeds.setdefault(number, seed) != seed:
                sys.exit(f"sample {number}: seed {seed} in {bench}, {seeds[number]} in gnd_ac")
            draws[number].update(values)

    # count the draws under each limit and find the worst
    failures = []
    summary = []
    for bench, name, row, title in FIGURES:
        found = [(values[name], number) for number, values in draws.items() if name in values]
        failures += [f"sample {number}: no figure {name}" for number, values in draws.items() if name not in values]
        under = sum(value < bounds[name] for value, _ in found)
        worst = min(found) if found else None
        summary.append((title, bounds[name], under, len(found), worst))
        shown = f"{worst[0]:.4g} at sample {worst[1]}" if worst else "none"
        print(f"{name}: {under} of {len(found)} under {bounds[name]:g}, worst {shown}")

    # write the record
    lines = ["Mismatch draws at ff_hot", "========================", "",
             f"Written by tools/draws.py (``make draws-ff-hot``) on {state}, extracted core, schematic",
             f"mismatch, at {CORNER} with VSS held {float(VSS_DC) * 1e3:+.0f} mV from VSSQ and the liveness window on VOUT",
             f"at {float(VOUT_WINDOW) * 1e3:.0f} mV. Each draw runs both benches with the same seed::", ""]
    lines += [f"   {command}" for command in commands]
    lines += ["", "Summary", "-------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - figure", "     - locked minimum", "     - draws under it", "     - worst"]
    for title, bound, under, count, worst in summary:
        lines += [f"   * - {title}", f"     - {bound:g}", f"     - {under} of {count}",
                  f"     - {worst[0]:.4g} (sample {worst[1]})" if worst else "     - no figure"]
    lines += ["", "Draws", "-----", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - sample", "     - seed"]
    lines += [f"     - {title}" for _, _, _, title in FIGURES]
    for number, values in draws.items():
        lines += [f"   * - {number}", f"     - {seeds[number] if seeds[number] is not None else 'no deck'}"]
        for _, name, _, _ in FIGURES:
            if name not in values:
                lines.append("     - no figure")
            else:
                lines.append(f"     - {values[name]:.4g}" + (" (missed)" if values[name] < bounds[name] else ""))
    if failures:
        lines += ["", "Failures", "--------", ""] + [f"- {text}" for text in failures]
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print(f"wrote {record}")
    if failures:
        sys.exit(f"{len(failures)} figures missing: " + "; ".join(failures[:5]))


if __name__ == "__main__":
    main()
