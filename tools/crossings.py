#!/usr/bin/env python3
"""Run the crossings sweep and write doc/crossings.rst.

Runs op, loop, gnd_ac, gnd_step and startup on benches/crossings.toml at the crossings outside the
specification's corners, loop and gnd_ac also with VSS held 50 mV below and above VSSQ, and the
headroom design bench on the schematic. Every figure goes into the record, misses included. The
script exits non-zero when a run gives no figure or a tool fails; a missed limit is recorded, not
raised. --crossings runs a few of them and writes build/crossings/crossings.rst in place of the record.
"""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from runstate import describe

CONFIG = "benches/crossings.toml"
CROSSINGS = ["sf_typical", "fs_typical", "sf_hot_low", "fs_hot_low", "ff_hot_low", "ss_cold_high",
             "ss_bcs_hot_low", "ff_wcs_hot_low", "tt_wcs_hot_high", "tt_bcs_hot_high", "ss_wcs_hot_high",
             "ss_bcs_hot_high", "ff_wcs_hot_high", "sf_wcs_hot_high", "sf_bcs_hot_high", "fs_wcs_hot_high",
             "fs_bcs_hot_high"]
VSS_LEVELS = ["-0.05", "0.05"]
HEADROOM_LABELS = {"m50": -50, "0": 0, "p50": 50}
OUT = Path("build/crossings")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")
JOBS = 8

# figures shown for each bench, in order
SHOWN = {
    "op": ["error_mv", "power_mw", "ref_ua", "m2_ua"],
    "loop": ["dc_gain_db", "phase_margin_deg", "ugf_mhz", "gain_margin_db"],
    "gnd_ac": ["rejection_1mhz_db", "rejection_10mhz_db"],
    "gnd_step": ["peak_mv", "x_peak_mv", "ncas_peak_mv"],
    "startup": ["settle_us"],
}


def limits():
    """Locked limits of the rows that each figure feeds, from the limits file."""
    spec = tomllib.loads(Path("signoff/beico.limits.toml").read_text())
    found = {}
    for row in spec.get("spec", []):
        if row.get("stretch") or "corners" in row:
            continue
        found[row["figure"]] = (row.get("min"), row.get("max"))
    return found


def run(bench, extra, tag, crossings, jobs):
    out = OUT / tag
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(crossings), "-j", str(jobs),
               "--samples", "0", "--out", str(out)] + extra
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    # signoff sim exits 1 when a row is missed at a crossing, power too, which the specification
    # states at tt alone; the record judges the figures itself, and a run that printed no figure
    # fails when its table is written. Any other exit code is a failure here.
    if result.returncode not in (0, 1) or (result.returncode == 1 and "missed" not in result.stdout):
        sys.exit(f"{tag}: signoff sim exited {result.returncode}\n{result.stdout}\n{result.stderr}")
    return out / "spec" / bench


def figures(folder):
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def table(title, bench, rows, bounds):
    names = SHOWN[bench]
    lines = [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - crossing")
    lines += [f"     - {name}" for name in names]
    misses = []
    for label, values in rows:
        lines.append(f"   * - {label}")
        for name in names:
            if name not in values:
                sys.exit(f"{bench} {label}: no figure {name}")
            value = values[name]
            text = f"{value:.4g}"
            low, high = bounds.get(f"{bench}.{name}", (None, None))
            if (low is not None and value < low) or (high is not None and value > high):
                text += " (missed)"
                misses.append(f"{bench}.{name} = {value:.4g} at {label}")
            lines.append(f"     - {text}")
    return lines + [""], misses


def headroom_tables(rows):
    """One table a crossing of every figure that headroom prints in mV at each VSS level."""
    lines = []
    for label, values in rows:
        names = []
        for level in HEADROOM_LABELS:
            suffix = f"_vss_{level}_mv"
            names += [name.removesuffix(suffix) for name in values
                      if name.endswith(suffix) and name.removesuffix(suffix) not in names]
        if "margin_least" not in names:
            sys.exit(f"headroom {label}: no figure margin_least")
        title = f"headroom at {label}, in mV"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - figure"]
        lines += [f"     - VSS held {millivolts:+d} mV" if millivolts else "     - VSS at VSSQ"
                  for millivolts in HEADROOM_LABELS.values()]
        for name in names:
            lines.append(f"   * - {name}")
            for level in HEADROOM_LABELS:
                figure = f"{name}_vss_{level}_mv"
                if figure not in values:
                    sys.exit(f"headroom {label}: no figure {figure}")
                lines.append(f"     - {values[figure]:.4g}")
        lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Run the crossings sweep and write doc/crossings.rst.")
    parser.add_argument("--crossings", help="a few crossings, with commas between them; the record then "
                        "goes to build/crossings/crossings.rst")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="cores for signoff sim")
    options = parser.parse_args()
    crossings = options.crossings.split(",") if options.crossings else CROSSINGS
    unknown = [name for name in crossings if name not in CROSSINGS]
    if unknown:
        sys.exit(f"unknown crossings: {', '.join(unknown)}")
    record = OUT / "crossings.rst" if options.crossings else Path("doc/crossings.rst")

    bounds = limits()
    state = describe()
    doc = ["Crossings", "=========", "",
           f"Written by tools/crossings.py (``make crossings``) from ``signoff sim {CONFIG} --samples 0`` on {state}.",
           "Every bench runs on the extracted core with the other blocks from their schematics, except",
           "headroom, a design bench with device probes, which runs with ``--schematic``. A figure",
           "marked (missed) is outside its locked row. Corners: sf and fs at 1.2 V and 27 C and at",
           "1.08 V and 125 C; ff with bcs passives at 1.08 V and 125 C; ss with wcs passives at 1.32 V",
           "and -40 C; ss devices with bcs passives and ff devices with wcs passives at 1.08 V and 125 C;",
           "every process at 1.32 V and 125 C with wcs and with bcs passives, except ff with bcs passives,",
           "which is the specification's ff_hot corner. Power is recorded and not marked, because the",
           "specification states it at tt alone.",
           ""]
    if options.crossings:
        doc[-1:] = [f"A trial run at {', '.join(crossings)} only.", ""]
    misses = []
    for bench in ("op", "loop", "gnd_ac", "gnd_step", "startup", "headroom"):
        extra = ["--schematic"] if bench == "headroom" else []
        folder = run(bench, extra, bench, crossings, options.jobs)
        rows = [(corner, figures(folder / corner)) for corner in crossings]
        if bench == "headroom":
            doc += headroom_tables(rows)
            continue
        lines, missed = table(f"{bench}, VSS at VSSQ" if bench in ("loop", "gnd_ac") else bench,
                              bench, rows, bounds)
        doc += lines
        misses += missed
        if bench in ("loop", "gnd_ac"):
            for level in VSS_LEVELS:
                folder = run(bench, ["--at", f"vss_dc={level}"], f"{bench}_vss_{level}", crossings, options.jobs)
                rows = [(corner, figures(folder / f"{corner}_vss_dc_{level}")) for corner in crossings]
                millivolts = int(round(float(level) * 1000))
                lines, missed = table(f"{bench}, VSS held {millivolts:+d} mV from VSSQ", bench, rows,
                                      bounds)
                doc += lines
                misses += [f"{text} vss_dc={level}" for text in missed]
    doc += ["Misses", "------", ""]
    doc += [f"- {text}" for text in misses] if misses else ["None of the figures above misses its locked row."]
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(doc) + "\n")
    print(f"wrote {record}, {len(misses)} misses")


if __name__ == "__main__":
    main()
