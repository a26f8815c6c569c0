#!/usr/bin/env python3
"""Largest load capacitance that keeps the locked phase margin at each corner; writes doc/load_range.rst.

Runs the loop testbench at the five corners over a grid of load capacitance, 5 kOhm kept, then
bisects between the last load that holds the margin and the next that does not. Every point run goes
into the record, misses included. A run that gives no figure is recorded and makes the script exit
non-zero.
"""
import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from runstate import describe

CONFIG = "signoff/beico.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
GRID_PF = [2.5 * step for step in range(1, 17)]
RESOLUTION_PF = 0.25
NOMINAL_PF = 10.0
JOBS = 3
OUT = Path("build/load_range")
FIGURE = re.compile(r"^phase_margin_deg = (\S+)\s*$", re.MULTILINE)


class LoadRangeError(Exception):
    pass


@dataclass
class Limit:
    """The largest passing load found (low) and the smallest failing load above it (high), in pF.

    low is None when the smallest grid load already fails, and high is None when every grid load
    passes. points holds every margin run, by load.
    """
    low: float | None
    high: float | None
    points: dict = field(default_factory=dict)


def checked(load, margin):
    """The margin as a finite float, or LoadRangeError."""
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not math.isfinite(margin):
        raise LoadRangeError(f"{load:g} pF: no phase margin ({margin!r})")
    return float(margin)


def find_limit(grid, measure, floor, resolution=RESOLUTION_PF):
    """Limit from grid, {load: margin} in any order, refined by bisection with measure(load).

    The range runs from the smallest grid load up to the last load before the first one under
    floor, so a margin that recovers at a larger load does not extend it.
    """
    if len(grid) < 2:
        raise LoadRangeError(f"a grid needs two loads or more, not {len(grid)}")
    if resolution <= 0 or not math.isfinite(floor):
        raise LoadRangeError(f"resolution {resolution!r} and floor {floor!r} must be positive and finite")
    loads = sorted(grid)
    if loads[0] <= 0 or not all(math.isfinite(load) for load in loads):
        raise LoadRangeError(f"grid loads must be positive and finite: {loads}")
    points = {load: checked(load, grid[load]) for load in loads}

    # walk up the grid to the first miss
    low = high = None
    for load in loads:
        if points[load] < floor:
            high = load
            break
        low = load
    if low is None or high is None:
        return Limit(low, high, points)

    # bisect between the last pass and the first miss
    while high - low > resolution:
        middle = (low + high) / 2
        points[middle] = checked(middle, measure(middle))
        if points[middle] >= floor:
            low = middle
        else:
            high = middle
    return Limit(low, high, points)


def margin_from(folder):
    """phase_margin_deg from a loop run's post.log, or None."""
    path = folder / "post.log"
    if not path.is_file():
        return None
    found = FIGURE.findall(path.read_text(errors="replace"))
    try:
        return float(found[-1]) if found else None
    except ValueError:
        return None


def at_value(load):
    return f"{load:.10g}p"


def simulate(corners, loads, out, jobs):
    """Run loop at every corner and load; {(corner, load): margin or None}."""
    command = ["signoff", "sim", CONFIG, "loop", "--corner", ",".join(corners), "--samples", "0",
               "--at", "cload=" + ",".join(at_value(load) for load in loads), "-j", str(jobs),
               "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)

    # a missed row exits 1; anything else is a failed tool
    if result.returncode not in (0, 1):
        sys.exit(f"signoff sim exited {result.returncode}\n{result.stdout}\n{result.stderr}")
    folder = out / "spec" / "loop"
    return {(corner, load): margin_from(folder / f"{corner}_cload_{at_value(load)}")
            for corner in corners for load in loads}


def floor_deg():
    rows = tomllib.loads(Path("signoff/beico.limits.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "phase_margin")
    if row["figure"] != "loop.phase_margin_deg" or "min" not in row:
        sys.exit("row phase_margin does not hold a minimum of loop.phase_margin_deg")
    return row["min"]


def main():
    parser = argparse.ArgumentParser(description="Record the load range at each corner.")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="cores for signoff sim")
    options = parser.parse_args()
    floor = floor_deg()
    state = describe()

    # run the grid at every corner at once
    grid = simulate(CORNERS, GRID_PF, OUT / "grid", options.jobs)

    # bisect each corner in its own runs, one core each
    def search(corner):
        def measure(load):
            return simulate([corner], [load], OUT / f"{corner}_{at_value(load)}", 1)[corner, load]
        try:
            limit = find_limit({load: grid[corner, load] for load in GRID_PF}, measure, floor)
        except LoadRangeError as error:
            return corner, None, str(error)
        shown = "none" if limit.low is None else f"{limit.low:g} pF"
        print(f"{corner}: {floor:g} deg held up to {shown}, missed at {limit.high} pF", flush=True)
        return corner, limit, None

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(search, CORNERS))

    # write the record
    lines = ["Load range", "==========", "",
             f"Written by tools/load_range.py (``make load-range``) on {state}, from ``signoff sim {CONFIG}",
             "loop --corner CORNER --samples 0 --at cload=LOAD``, extracted core, VSS at VSSQ.", "",
             "The load is cload in parallel with 5 kOhm from VOUT to VSSQ, and the phase margin is the loop",
             "testbench's phase_margin_deg, the worse of the VSENSE and G cuts. Each corner runs a grid from",
             f"{GRID_PF[0]:g} to {GRID_PF[-1]:g} pF in {GRID_PF[1] - GRID_PF[0]:g} pF steps and then bisects to "
             f"{RESOLUTION_PF:g} pF between the last load",
             f"that holds {floor:g} deg and the first that misses it. A corner's range starts at the smallest grid",
             "load, so a margin that recovers above a miss does not extend it.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", f"     - largest load holding {floor:g} deg (pF)", "     - first load missing it (pF)",
             f"     - margin at {NOMINAL_PF:g} pF (deg)"]
    failures = []
    for corner, limit, error in results:
        nominal = grid[corner, NOMINAL_PF]
        nominal_text = "no figure" if nominal is None else f"{nominal:.4g}"
        if limit is None:
            failures.append(f"{corner}: {error}")
            lines += [f"   * - {corner}", "     - no figure", "     - no figure", f"     - {nominal_text}"]
            continue
        low = f"under {GRID_PF[0]:g} (missed)" if limit.low is None else f"{limit.low:.4g}"
        high = f"above {GRID_PF[-1]:g}" if limit.high is None else f"{limit.high:.4g}"
        lines += [f"   * - {corner}", f"     - {low}", f"     - {high}", f"     - {nominal_text}"]

    lines += ["", "Points run", "----------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - load (pF)", "     - phase margin (deg)"]
    for corner, limit, _ in results:
        points = limit.points if limit else {load: grid[corner, load] for load in GRID_PF}
        for load in sorted(points):
            margin = points[load]
            text = "no figure" if margin is None else f"{margin:.4g}" + (" (missed)" if margin < floor else "")
            lines += [f"   * - {corner}", f"     - {load:.7g}", f"     - {text}"]
    if failures:
        lines += ["", "Failures", "--------", ""] + [f"- {text}" for text in failures]
    Path("doc/load_range.rst").write_text("\n".join(lines) + "\n")
    print("wrote doc/load_range.rst")
    if failures:
        sys.exit("; ".join(failures))


if __name__ == "__main__":
    main()
