#!/usr/bin/env python3
"""Run the crossings sweep and write doc/crossings.rst.

Runs op, loop, gnd_ac, gnd_step and startup on benches/crossings.toml at the eight crossings outside
the specification's corners, loop and gnd_ac also with VSS held 50 mV below and above VSSQ, and the
headroom design bench on the schematic. Every figure goes into the record, misses included. The
script exits non-zero when a run gives no figure or a tool fails; a missed limit is recorded, not
raised.
"""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from runstate import describe

CONFIG = "benches/crossings.toml"
CROSSINGS = ["sf_typical", "fs_typical", "sf_hot_low", "fs_hot_low", "ff_hot_low", "ss_cold_high",
             "ss_bcs_hot_low", "ff_wcs_hot_low"]
VSS_LEVELS = ["-0.05", "0.05"]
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
    "headroom": [name.format(label) for label in ("m50", "0", "p50")
                 for name in ("margin_least_vss_{}_mv", "a1_db_vss_{}", "a2_db_vss_{}")],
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


def run(bench, extra, tag):
    out = OUT / tag
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CROSSINGS), "-j", str(JOBS),
               "--out", str(out)] + extra
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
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


def main():
    bounds = limits()
    state = describe()
    doc = ["Crossings", "=========", "",
           f"Written by tools/crossings.py (``make crossings``) from ``signoff sim {CONFIG}`` on {state}.",
           "Every bench runs on the extracted core with the other blocks from their schematics, except",
           "headroom, a design bench with device probes, which runs with ``--schematic``. A figure",
           "marked (missed) is outside its locked row. Corners: sf and fs at 1.2 V and 27 C and at",
           "1.08 V and 125 C; ff with bcs passives at 1.08 V and 125 C; ss with wcs passives at 1.32 V",
           "and -40 C; ss devices with bcs passives and ff devices with wcs passives at 1.08 V and 125 C.",
           ""]
    misses = []
    for bench in ("op", "loop", "gnd_ac", "gnd_step", "startup", "headroom"):
        extra = ["--schematic"] if bench == "headroom" else []
        folder = run(bench, extra, bench)
        rows = [(corner, figures(folder / corner)) for corner in CROSSINGS]
        lines, missed = table(f"{bench}, VSS at VSSQ" if bench in ("loop", "gnd_ac") else bench,
                              bench, rows, bounds)
        doc += lines
        misses += missed
        if bench in ("loop", "gnd_ac"):
            for level in VSS_LEVELS:
                folder = run(bench, ["--at", f"vss_dc={level}"], f"{bench}_vss_{level}")
                rows = [(corner, figures(folder / f"{corner}_vss_dc_{level}")) for corner in CROSSINGS]
                millivolts = int(round(float(level) * 1000))
                lines, missed = table(f"{bench}, VSS held {millivolts:+d} mV from VSSQ", bench, rows,
                                      bounds)
                doc += lines
                misses += [f"{text} vss_dc={level}" for text in missed]
    doc += ["Misses", "------", ""]
    doc += [f"- {text}" for text in misses] if misses else ["None of the figures above misses its locked row."]
    Path("doc/crossings.rst").write_text("\n".join(doc) + "\n")
    print(f"wrote doc/crossings.rst, {len(misses)} misses")


if __name__ == "__main__":
    main()
