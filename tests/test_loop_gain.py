"""Loop gain by double injection on networks with known answers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import loop_gain  # noqa: E402

TOOL = Path(__file__).resolve().parents[1] / "tools" / "loop_gain.py"
FREQUENCY = np.logspace(0, 10, 1001)


# exact transfers, as products of factors with continuous phase

def real_factor(frequency, corner):
    """1 + s / (2 pi corner)."""
    return 1 + 1j * frequency / corner


def pair_factor(frequency, natural, quality):
    """1 + s / (Q w0) + s^2 / w0^2."""
    ratio = frequency / natural
    return 1 - ratio**2 + 1j * ratio / quality


def transfer(frequency, gain, zeros=(), poles=(), pairs=()):
    value = gain * np.ones_like(frequency, dtype=complex)
    for corner in zeros:
        value *= real_factor(frequency, corner)
    for corner in poles:
        value /= real_factor(frequency, corner)
    for natural, quality in pairs:
        value /= pair_factor(frequency, natural, quality)
    return value


def exact_phase(frequency, zeros=(), poles=(), pairs=()):
    """Degrees, continuous: each real factor gives atan, each pole pair atan2 in [0, 180]."""
    phase = sum(np.degrees(np.arctan(frequency / corner)) for corner in zeros)
    phase = phase - sum(np.degrees(np.arctan(frequency / corner)) for corner in poles)
    for natural, quality in pairs:
        ratio = frequency / natural
        phase = phase - np.degrees(np.arctan2(ratio / quality, 1 - ratio**2))
    return phase


def exact_crossings(gain, zeros=(), poles=(), pairs=()):
    """Every frequency where |T| = 1: roots of |N|^2 - |D|^2, a polynomial in f^2."""
    numerator = np.poly1d([gain**2])
    for corner in zeros:
        numerator *= np.poly1d([1 / corner**2, 1])
    denominator = np.poly1d([1.0])
    for corner in poles:
        denominator *= np.poly1d([1 / corner**2, 1])
    for natural, quality in pairs:
        # |1 - x^2 + j x / Q|^2 with x^2 = f^2 / f0^2
        denominator *= np.poly1d([1 / natural**4, (1 / quality**2 - 2) / natural**2, 1])
    roots = (numerator - denominator).roots
    squares = sorted(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
    return [math.sqrt(square) for square in squares]


# emulate the two injections around a known T

def injections(loop, driving=100.0, loaded=None, frequency=FREQUENCY):
    """va, vb, ia and ib of a cut between a driver of impedance Z_A and a load Z_B.

    The driver's open-circuit voltage is -G vb, with G = T (Z_A + Z_B) / Z_B, so that the loop
    gain with both impedances in place is T. By default the loaded side is 5 kOhm with 10 pF, so
    that Tv and Ti alone are far from T near the crossing.
    """
    if loaded is None:
        loaded = 1 / (1 / 5e3 + 2j * np.pi * frequency * 10e-12)
    ratio = loaded / driving
    drive = loop * (1 + ratio) / ratio

    # voltage injection of 1 V, positive terminal on the loaded side
    vb = 1 / (1 + drive + 1 / ratio)
    va = vb - 1

    # current injection of 1 A into the loaded side
    junction = 1 / (1 / loaded + (1 + drive) / driving)
    ia = -(1 + drive) * junction / driving
    ib = ia + 1
    return {"va": va, "vb": vb, "ia": ia, "ib": ib}


def write_cut(path, vectors, frequency=FREQUENCY):
    columns = ["frequency"] + [name for name in loop_gain.VECTORS for _ in (0, 1)]
    rows = [" ".join(columns)]
    for n, hertz in enumerate(frequency):
        values = [hertz] + [part for name in loop_gain.VECTORS for part in (vectors[name][n].real, vectors[name][n].imag)]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(capsys, *paths):
    status = loop_gain.main([str(path) for path in paths])
    output = capsys.readouterr().out
    printed = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return status, printed


def margin_at(crossing, **network):
    return 180 + float(exact_phase(np.array([crossing]), **network)[0])


# RC networks with known poles

def test_single_rc_pole(tmp_path, capsys):
    resistance, capacitance = 1.59155e6, 10e-12
    pole = 1 / (2 * math.pi * resistance * capacitance)
    network = {"poles": [pole]}
    loop = transfer(FREQUENCY, 1000, **network)
    status, printed = run(capsys, write_cut(tmp_path / "loop_main.dat", injections(loop)))

    crossing = pole * math.sqrt(1000**2 - 1)
    assert status == 0
    assert printed["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert printed["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.003)
    assert printed["phase_margin_deg"] == pytest.approx(margin_at(crossing, **network), abs=0.2)
    assert "gain_margin_db" not in printed


def test_two_rc_poles(tmp_path, capsys):
    network = {"poles": [1 / (2 * math.pi * 1e6 * 15.9e-12), 1 / (2 * math.pi * 1e3 * 7.96e-12)]}
    loop = transfer(FREQUENCY, 3162, **network)
    status, printed = run(capsys, write_cut(tmp_path / "loop_main.dat", injections(loop)))

    (crossing,) = exact_crossings(3162, **network)
    assert status == 0
    assert printed["dc_gain_db"] == pytest.approx(20 * math.log10(3162), abs=0.01)
    assert printed["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.003)
    assert printed["phase_margin_deg"] == pytest.approx(margin_at(crossing, **network), abs=0.2)


def test_three_equal_poles_gain_margin(tmp_path, capsys):
    network = {"poles": [1e6, 1e6, 1e6]}
    loop = transfer(FREQUENCY, 4.0, **network)
    status, printed = run(capsys, write_cut(tmp_path / "loop_main.dat", injections(loop)))

    # -180 deg at sqrt(3) f_p, where |T| = 4 / 8
    assert status == 0
    assert printed["gain_margin_db"] == pytest.approx(20 * math.log10(2.0), abs=0.05)
    assert printed["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(4 ** (2 / 3) - 1))), abs=0.2)


def test_tv_alone_would_be_wrong(tmp_path, capsys):
    """Equal driving and loaded impedance makes Tv about 2T + 1, so a factor of 2 shows."""
    network = {"poles": [1e4]}
    loop = transfer(FREQUENCY, 1000, **network)
    status, printed = run(capsys, write_cut(tmp_path / "loop_main.dat", injections(loop, driving=1e3, loaded=1e3 * np.ones_like(FREQUENCY))))

    assert status == 0
    assert printed["ugf_mhz"] == pytest.approx(1e4 * math.sqrt(1000**2 - 1) / 1e6, rel=0.003)
    assert printed["dc_gain_db"] == pytest.approx(60.0, abs=0.01)


# a complex pole pair with a left-half-plane zero, crossing 0 dB three times

PEAKED = {"zeros": [80e6], "poles": [1e3], "pairs": [(30e6, 4.0)]}


def test_pole_pair_worst_crossing_last(tmp_path, capsys):
    loop = transfer(FREQUENCY, 1e4, **PEAKED)
    status, printed = run(capsys, write_cut(tmp_path / "loop_main.dat", injections(loop)))

    expected = exact_crossings(1e4, **PEAKED)
    margins = [margin_at(crossing, **PEAKED) for crossing in expected]
    assert len(expected) == 3
    assert margins.index(min(margins)) == 2
    assert status == 0
    assert printed["ugf_mhz"] == pytest.approx(expected[0] / 1e6, rel=0.003)
    assert printed["phase_margin_deg"] == pytest.approx(min(margins), abs=0.5)
    assert printed["phase_margin_deg"] < margins[0] - 30


def test_worst_crossing_first(tmp_path, capsys):
    # two poles below the first crossing, then three zeros that lift |T| above 1 again
    network = {"zeros": [10e6, 10e6, 10e6], "poles": [1e3, 1e6, 400e6, 400e6, 400e6, 400e6]}
    loop = transfer(FREQUENCY, 1e4, **network)
    status, printed = run(capsys, write_cut(tmp_path / "loop_main.dat", injections(loop)))

    expected = exact_crossings(1e4, **network)
    margins = [margin_at(crossing, **network) for crossing in expected]
    assert len(expected) == 3
    assert margins.index(min(margins)) == 0
    assert min(margins) < margins[2] - 10
    assert status == 0
    assert printed["phase_margin_deg"] == pytest.approx(min(margins), abs=0.5)
    assert printed["ugf_mhz"] == pytest.approx(expected[0] / 1e6, rel=0.003)


# two cuts: the worst margin is taken over both, in either order

@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_cut_in_both_orders(tmp_path, capsys, worst_first):
    safe = {"poles": [1e4, 200e6]}
    ringing = {"poles": [1e4, 15e6]}
    paths = [
        write_cut(tmp_path / "loop_vsense.dat", injections(transfer(FREQUENCY, 1000, **(ringing if worst_first else safe)))),
        write_cut(tmp_path / "loop_g.dat", injections(transfer(FREQUENCY, 1000, **(safe if worst_first else ringing)))),
    ]
    status, printed = run(capsys, *paths)

    low = margin_at(exact_crossings(1000, **ringing)[0], **ringing)
    high = margin_at(exact_crossings(1000, **safe)[0], **safe)
    main = ringing if worst_first else safe
    assert status == 0
    assert low < high - 20
    assert printed["phase_margin_deg"] == pytest.approx(low, abs=0.3)
    assert printed["ugf_mhz"] == pytest.approx(exact_crossings(1000, **main)[0] / 1e6, rel=0.003)
    assert printed["phase_margin_vsense_deg"] == pytest.approx(low if worst_first else high, abs=0.3)
    assert printed["phase_margin_g_deg"] == pytest.approx(high if worst_first else low, abs=0.3)


# inputs that must fail, printing no figure

def good_cut(tmp_path):
    return write_cut(tmp_path / "loop_main.dat", injections(transfer(FREQUENCY, 1000, poles=[1e4])))


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


FAILURES = {
    "missing file": lambda tmp_path: tmp_path / "loop_none.dat",
    "empty file": lambda tmp_path: (tmp_path / "loop_main.dat").write_text("") or tmp_path / "loop_main.dat",
    "wrong header": lambda tmp_path: garble(good_cut(tmp_path), "ia ia", "ix ix"),
    "garbled number": lambda tmp_path: garble(good_cut(tmp_path), "e+00 ", "e+0x "),
    "short row": lambda tmp_path: garble(good_cut(tmp_path), "\n1.", "\n"),
    "not a number": lambda tmp_path: garble(good_cut(tmp_path), "e+00 ", "e+00 nan "),
    "few points": lambda tmp_path: write_cut(tmp_path / "loop_main.dat", injections(transfer(FREQUENCY[:5], 1000, poles=[1e4]), frequency=FREQUENCY[:5]), FREQUENCY[:5]),
    "reversed cut": lambda tmp_path: write_cut(tmp_path / "loop_main.dat", injections(-transfer(FREQUENCY, 1000, poles=[1e4]))),
    "open loop": lambda tmp_path: write_cut(tmp_path / "loop_main.dat", injections(transfer(FREQUENCY, 0.5, poles=[1e4]))),
    "no crossing in range": lambda tmp_path: write_cut(tmp_path / "loop_main.dat", injections(transfer(FREQUENCY, 1e12, poles=[1e4]))),
}


@pytest.mark.parametrize("case", FAILURES)
def test_bad_input_fails(tmp_path, capsys, case):
    path = FAILURES[case](tmp_path)
    status, printed = run(capsys, path)
    assert status != 0
    assert printed == {}


def test_command_line_fails_without_arguments():
    done = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_command_line_prints_figures(tmp_path):
    path = good_cut(tmp_path)
    done = subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "phase_margin_deg = " in done.stdout
