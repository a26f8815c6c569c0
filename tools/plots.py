#!/usr/bin/env python3
"""Datasheet plots."""
import csv
import sys
import tomllib
import warnings
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

import loop_gain  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
RECORDS = BUILD / "model" / "records"
LOOP = BUILD / "signoff" / "beico" / "spec" / "loop"
RAMPS = BUILD / "signoff" / "datasheet.records" / "ramps"
LIMITS = ROOT / "signoff" / "beico.limits.toml"
PLOTS = ROOT / "doc" / "plots"

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:cyan", "tab:red", "tab:orange"]))
CUTS = {"vsense": "cut at VSENSE", "g": "cut at G"}
REJECTION_ROWS = {"ground_rejection": 1e6, "ground_rejection_10mhz": 1e7}
STEP_WINDOW_NS = (-10.0, 100.0)
STARTUP_RAMPS_US = [1.0, 10.0]
STARTUP_VIEW_US = 20.0
SIZE = (7.2, 4.5)
DPI = 100


class PlotError(Exception):
    pass


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def require(path):
    if not path.is_file():
        raise PlotError(f"{shown(path)}: no such file")
    print(f"read {shown(path)}", flush=True)


def read_csv(path, columns):
    require(path)
    with path.open(newline="") as stream:
        header = next(csv.reader(stream), None)
    if header != columns:
        raise PlotError(f"{shown(path)}: columns {header}, expected {columns}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{shown(path)}: {error}") from None
    return checked(path, data, len(columns))


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata table picked by the names in its header line."""
    require(path)
    lines = path.read_text().splitlines()
    header = [word.lower() for word in lines[0].split()] if lines else []
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{shown(path)}: header {' '.join(header)!r} has no {', '.join(missing)}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PlotError(f"{shown(path)}: {error}") from None
    data = checked(path, data, len(header))
    return data[:, [header.index(name) for name in columns]]


def checked(path, data, width):
    if data.shape[0] < 10 or data.shape[1] != width:
        raise PlotError(f"{shown(path)}: {data.shape[0]} rows of {data.shape[1]} columns, expected at least 10 rows of {width}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{shown(path)}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{shown(path)}: the first column does not rise")
    return data


def covers(path, axis, low, high):
    if axis[0] > low * (1 + 1e-9) or axis[-1] < high * (1 - 1e-9):
        raise PlotError(f"{shown(path)}: runs from {axis[0]:g} to {axis[-1]:g}, the plot needs {low:g} to {high:g}")


def spec_limits():
    require(LIMITS)
    rows = {row.get("name"): row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    found = {}
    for name in REJECTION_ROWS:
        if "min" not in rows.get(name, {}):
            raise PlotError(f"{shown(LIMITS)}: no minimum for the row {name}")
        found[name] = rows[name]
    return found


def transistor_rejection():
    path = RECORDS / "gnd_ac" / "spec" / "values.csv"
    require(path)
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        expected = ["row", "where", "value", "unit", "netlist"]
        if reader.fieldnames != expected:
            raise PlotError(f"{shown(path)}: columns {reader.fieldnames}, expected {expected}")
        values = {}
        for line in reader:
            if line["row"] in REJECTION_ROWS and line["where"] in CORNERS:
                try:
                    values[line["row"], line["where"]] = float(line["value"])
                except ValueError:
                    raise PlotError(f"{shown(path)}: {line['row']} at {line['where']} is {line['value']!r}") from None
    missing = [f"{row} at {corner}" for row in REJECTION_ROWS for corner in CORNERS if (row, corner) not in values]
    if missing:
        raise PlotError(f"{shown(path)}: no value for {', '.join(missing)}")
    return values


def save(figure, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {shown(path)} ({path.stat().st_size / 1024:.0f} kB)", flush=True)


def ground_rejection():
    limits = spec_limits()
    transistors = transistor_rejection()
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")

    # draw the model curves
    for corner in CORNERS:
        path = RECORDS / corner / "rejection.csv"
        data = read_csv(path, ["frequency_hz", "rejection_db"])
        covers(path, data[:, 0], 1e3, 1e9)
        axes.semilogx(data[:, 0], data[:, 1], color=COLOURS[corner], linewidth=1.2, label=corner)

    # mark the transistor figures
    for (row, corner), value in transistors.items():
        axes.plot(REJECTION_ROWS[row], value, "o", color=COLOURS[corner], markersize=5,
                  markeredgecolor="white", markeredgewidth=0.6, zorder=3)

    # mark the limits
    for name, row in limits.items():
        where, value = REJECTION_ROWS[name], row["min"]
        stretch = " (stretch)" if row.get("stretch") else ""
        axes.plot([where / 1.6, where * 1.6], [value, value], color="dimgray", linewidth=2.5, zorder=2)
        axes.annotate(f"at least {value:g} {row.get('unit', 'dB')}{stretch}", (where / 1.7, value),
                      ha="right", va="center", fontsize=8, color="dimgray")

    axes.set_xlim(1e3, 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("ground rejection, VSS to VOUT (dB)")
    axes.set_title("Ground rejection: lines Verilog-A model, dots transistors (gnd_ac)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    handles, labels = axes.get_legend_handles_labels()
    handles += [Line2D([], [], marker="o", linestyle="none", color="gray"),
                Line2D([], [], color="dimgray", linewidth=2.5)]
    labels += ["transistors", "limit"]
    axes.legend(handles, labels, fontsize=8, loc="lower left", ncols=2)
    save(figure, "ground_rejection.png")


def loop():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained",
                                              height_ratios=[3, 2])
    for corner in ("tt", "ff_hot"):
        for cut, label in CUTS.items():
            path = LOOP / corner / f"loop_{cut}.dat"
            require(path)
            try:
                frequency, vectors = loop_gain.read_cut(path)
                gain = loop_gain.loop_gain(vectors)
            except loop_gain.LoopError as error:
                raise PlotError(str(error)) from None
            covers(path, frequency, 10, 1e10)
            style = dict(color=COLOURS[corner], linestyle="-" if cut == "vsense" else "--", linewidth=1.2)
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{corner}, {label}", **style)
            phase.semilogx(frequency, loop_gain.unwrapped_phase(gain), **style)

    magnitude.axhline(0, color="gray", linewidth=0.8)
    phase.axhline(-180, color="gray", linewidth=0.8)
    phase.set_yticks(range(-540, 1, 90))
    magnitude.set_xlim(10, 1e10)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gain T by double injection, transistors", fontsize=10)
    magnitude.legend(fontsize=8, loc="lower left")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, "loop_gain.png")


def edges(path, time, vss):
    """Start time and height of every VSS step, from where VSS moves."""
    moving = np.abs(np.diff(vss)) > 1e-6
    starts = np.nonzero(moving & ~np.concatenate(([False], moving[:-1])))[0]
    found = []
    for start in starts:
        before = vss[start]
        after = vss[min(np.searchsorted(time, time[start] + STEP_WINDOW_NS[1] * 1e-9), len(vss) - 1)]
        found.append((time[start], after - before))
    if len(found) != 4:
        raise PlotError(f"{shown(path)}: VSS has {len(found)} edges, expected 4")
    return found


def vss_step():
    records = {}
    for corner in ("tt", "ff_hot"):
        path = RECORDS / corner / "vss_step.csv"
        data = read_csv(path, ["time_s", "vout_v", "vss_v"])
        records[corner] = (path, data)

    # find the edges once and check that every record has the same
    steps = None
    for path, data in records.values():
        found = edges(path, data[:, 0], data[:, 2])
        if steps is not None and not np.allclose(found, steps, rtol=0, atol=1e-9):
            raise PlotError(f"{shown(path)}: the VSS edges differ from those of the tt record")
        steps = found

    figure, grid = plt.subplots(2, 4, figsize=(8.0, 4.5), sharex=True, sharey="row", layout="constrained",
                                height_ratios=[3, 1])

    for corner, (path, data) in records.items():
        time, vout, vss = data.T

        # take VOUT over the microsecond before the first edge as its rest value
        first = steps[0][0]
        rest = (time > first - 1e-6) & (time < first)
        if rest.sum() < 10:
            raise PlotError(f"{shown(path)}: too few points before the first VSS edge at {first * 1e6:g} us")
        deviation = (vout - vout[rest].mean()) * 1e3

        # draw each edge in its own column
        for column, (start, height) in enumerate(steps):
            window = (time >= start + STEP_WINDOW_NS[0] * 1e-9) & (time <= start + STEP_WINDOW_NS[1] * 1e-9)
            shift = (time[window] - start) * 1e9
            grid[0, column].plot(shift, deviation[window], color=COLOURS[corner], linewidth=1.1, label=corner)
            if corner == "tt":
                grid[1, column].plot(shift, vss[window] * 1e3, color="gray", linewidth=1.1)
                grid[0, column].set_title(f"VSS {height * 1e3:+.0f} mV at {start * 1e6:.0f} us", fontsize=9)

    for axes in grid.flat:
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=8)
    grid[0, 0].set_xlim(*STEP_WINDOW_NS)
    grid[0, 0].set_ylabel("VOUT deviation (mV)")
    grid[1, 0].set_ylabel("VSS (mV)")
    grid[0, 0].legend(fontsize=8, loc="upper right")
    figure.supxlabel("time after the VSS edge (ns)", fontsize=10)
    figure.suptitle("VOUT on 50 mV VSS steps, Verilog-A model", fontsize=10)
    save(figure, "vss_step.png")


def ramp_folder(value):
    folder = RAMPS / "tt" / "spec" / "ramps"
    if not folder.is_dir():
        raise PlotError(f"{shown(folder)}: no such folder")
    for path in folder.glob("tt_ramp_us_*"):
        try:
            if float(path.name.rsplit("_", 1)[1]) == value:
                return path
        except ValueError:
            continue
    raise PlotError(f"{shown(folder)}: no run of the {value:g} us ramp")


def startup():
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    colours = ["tab:blue", "tab:red"]
    for value, colour in zip(STARTUP_RAMPS_US, colours):
        path = ramp_folder(value) / "ramps.dat"
        data = read_wrdata(path, ["time", "v(vdd)", "v(vout)"])
        covers(path, data[:, 0], data[0, 0], STARTUP_VIEW_US * 1e-6)
        time = data[:, 0] * 1e6
        axes.plot(time, data[:, 1], color=colour, linestyle="--", linewidth=1.1, label=f"VDD, {value:g} us ramp")
        axes.plot(time, data[:, 2], color=colour, linewidth=1.4, label=f"VOUT, {value:g} us ramp")

    axes.set_xlim(0, STARTUP_VIEW_US)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Start-up on VDD ramps at tt, transistors", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, "startup.png")


def main():
    try:
        for plot in (ground_rejection, loop, vss_step, startup):
            plot()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
