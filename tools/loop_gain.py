#!/usr/bin/env python3
"""Loop gain by Middlebrook's double injection."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

VECTORS = ("va", "vb", "ia", "ib")
LEAST_POINTS = 10


class LoopError(Exception):
    pass


@dataclass
class Cut:
    name: str
    frequency: np.ndarray
    gain: np.ndarray
    crossings: list = field(default_factory=list)
    phase_crossings: list = field(default_factory=list)

    @property
    def dc_gain_db(self):
        return 20 * math.log10(abs(self.gain[0]))


def read_wrdata(path, names, least=LEAST_POINTS, error=LoopError):
    """The frequency and the named complex vectors of an ngspice wrdata file.

    The file is written with wr_singlescale and wr_vecnames: a header naming frequency and each
    vector twice, and each complex vector as a real and an imaginary column. Any fault in it raises
    error.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise error(f"{path}: empty")

    header, rows = lines[0], lines[1:]
    expected = ["frequency"] + [name for name in names for _ in (0, 1)]
    if [word.lower() for word in header] != expected:
        raise error(f"{path}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")
    if len(rows) < least:
        raise error(f"{path}: {len(rows)} frequencies, at least {least} needed")

    table = []
    for row in rows:
        if len(row) != len(header):
            raise error(f"{path}: a row has {len(row)} columns: {' '.join(row)}")
        try:
            table.append([float(word) for word in row])
        except ValueError as problem:
            raise error(f"{path}: a row is not numeric ({problem})") from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise error(f"{path}: a value is not finite")

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise error(f"{path}: frequencies must be positive and rising")
    vectors = {name: table[:, 1 + 2 * n] + 1j * table[:, 2 + 2 * n] for n, name in enumerate(names)}
    return frequency, vectors


def read_cut(path):
    """The frequency and the four complex vectors of one cut, from read_wrdata.

    va and vb come from the voltage injection (va on the driving side of the cut, vb on the loaded
    side, with the source's positive terminal on the loaded side). ia and ib come from the current
    injection (ia from the driving side into the junction, ib from the junction into the loaded side).
    """
    return read_wrdata(path, VECTORS)


def loop_gain(vectors):
    """T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -va / vb and Ti = -ia / ib."""
    if np.any(vectors["vb"] == 0) or np.any(vectors["ib"] == 0):
        raise LoopError("a loaded-side voltage or current is exactly zero, so the injection did not reach the cut")
    voltage_ratio = -vectors["va"] / vectors["vb"]
    current_ratio = -vectors["ia"] / vectors["ib"]
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise LoopError("Tv + Ti + 2 is zero at a frequency")
    return (voltage_ratio * current_ratio - 1) / denominator


def unwrapped_phase(gain):
    """Phase in degrees, continuous, starting within (-180, 180] at the lowest frequency."""
    return np.degrees(np.unwrap(np.angle(gain)))


def crossings(frequency, values, level):
    """Where values pass level, interpolated in log frequency, with the interpolation weight."""
    found = []
    offset = values - level
    for n in range(len(values) - 1):
        if offset[n] == 0 or offset[n] * offset[n + 1] < 0:
            share = 0.0 if offset[n] == 0 else offset[n] / (offset[n] - offset[n + 1])
            where = 10 ** (math.log10(frequency[n]) + share * (math.log10(frequency[n + 1]) - math.log10(frequency[n])))
            found.append((n, share, where))
    return found


def analyse(name, frequency, gain):
    cut = Cut(name, frequency, gain)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase(gain)

    # refuse a cut whose loop gain is not positive at the lowest frequency
    if abs(phase[0]) > 90:
        raise LoopError(f"cut {name}: the loop gain's phase at {frequency[0]:g} Hz is {phase[0]:.0f} deg, "
                        "so the cut's orientation is reversed or the feedback is positive")

    # find every 0 dB crossing
    for n, share, where in crossings(frequency, magnitude, 0.0):
        at = phase[n] + share * (phase[n + 1] - phase[n])
        cut.crossings.append((where, 180.0 + at))

    # find every -180 degree crossing, modulo a full turn
    for turn in range(-5, 5):
        for n, share, where in crossings(frequency, phase, -180.0 + 360.0 * turn):
            cut.phase_crossings.append((where, -(magnitude[n] + share * (magnitude[n + 1] - magnitude[n]))))
    cut.phase_crossings.sort()
    return cut


def figures(cuts):
    """The main cut's gain and lowest crossing, and the worst margins over every cut."""
    main = cuts[0]
    if main.dc_gain_db <= 0:
        raise LoopError(f"cut {main.name}: the loop gain at {main.frequency[0]:g} Hz is {main.dc_gain_db:.1f} dB, so the loop is not closed")
    for cut in cuts:
        if not cut.crossings:
            raise LoopError(f"cut {cut.name}: the loop gain never crosses 0 dB up to {cut.frequency[-1]:g} Hz")

    result = {
        "dc_gain_db": main.dc_gain_db,
        "ugf_mhz": min(where for where, _ in main.crossings) / 1e6,
        "phase_margin_deg": min(margin for cut in cuts for _, margin in cut.crossings),
    }
    margins = [margin for cut in cuts for _, margin in cut.phase_crossings]
    if margins:
        result["gain_margin_db"] = min(margins)
    for cut in cuts:
        result[f"phase_margin_{cut.name}_deg"] = min(margin for _, margin in cut.crossings)
    return result


def cut_name(path):
    stem = Path(path).stem
    return stem.removeprefix("loop_") or stem


def main(arguments):
    if not arguments or arguments[0] in ("-h", "--help"):
        print(__doc__.strip())
        print("usage: loop_gain.py MAIN_CUT.dat [OTHER_CUT.dat ...]")
        return 2

    try:
        cuts = []
        for path in arguments:
            frequency, vectors = read_cut(path)
            cut = analyse(cut_name(path), frequency, loop_gain(vectors))
            cuts.append(cut)
            shown = ", ".join(f"{where / 1e6:.4g} MHz with {margin:.1f} deg" for where, margin in cut.crossings) or "none"
            print(f"cut {cut.name}: {cut.dc_gain_db:.1f} dB at {frequency[0]:g} Hz, 0 dB crossings: {shown}")
        result = figures(cuts)
    except LoopError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    if "gain_margin_db" not in result:
        print(f"no -180 deg crossing up to {max(cut.frequency[-1] for cut in cuts):g} Hz, so no gain margin is printed")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
