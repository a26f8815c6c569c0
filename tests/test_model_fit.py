"""Model fit on block responses with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_fit  # noqa: E402

FREQUENCY = np.logspace(3, 9, 61)
DC = {"vdd": 1.2, "vref": 0.3, "vout": 0.6015, "g": 0.4936, "fb": 0.30077, "pb": 0.738, "i_vout": 1.5e-4,
      "i_load": 6.85e-4, "i_tail": 8.5e-5, "vout_high": 1.167, "vout_low": 0.03, "g_high": 1.0}


def write_runs(folder, responses, dc=DC, frequency=FREQUENCY):
    """Block runs in the block testbench's formats: wrdata tables and 'name = value' lines."""
    for drive in model_fit.DRIVES:
        header = "frequency " + " ".join(f"{name} {name}" for name in model_fit.RESPONSES)
        rows = []
        for n, f in enumerate(frequency):
            values = [f]
            for name in model_fit.RESPONSES:
                value = responses[drive, name][n]
                values += [value.real, value.imag]
            rows.append(" ".join(f"{value:.10e}" for value in values))
        (folder / f"block_{drive}.dat").write_text(header + "\n" + "\n".join(rows) + "\n")
    (folder / "block_dc.txt").write_text("".join(f"{name} = {value}\n" for name, value in dc.items()))


def circuit(**changes):
    p = dict(model_fit.PARAMETERS)
    p.update(changes)
    return p


@pytest.fixture(scope="module")
def known():
    """A circuit whose Cc, gm1 and gm2 are far from the fit's starting values."""
    return circuit(cc=0.55e-12, gm1=8e-4, gm2=5e-3, gmb_b=5e-5)


@pytest.fixture(scope="module")
def fitted(known, tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    write_runs(folder, model_fit.block_responses(known, FREQUENCY))
    print("fitting the known circuit")
    return model_fit.fit(model_fit.read_runs(folder), report=print)


def test_fit_finds_half_the_compensation_capacitor(fitted, known):
    p, rms = fitted
    assert rms < 0.01
    assert p["cc"] == pytest.approx(known["cc"], rel=0.05)


def test_fit_finds_both_transconductances(fitted, known):
    p, _ = fitted
    assert p["gm1"] == pytest.approx(known["gm1"], rel=0.05)
    assert p["gm2"] == pytest.approx(known["gm2"], rel=0.05)


def test_fit_gives_the_ground_rejection_of_the_circuit(fitted, known):
    p, _ = fitted
    truth = model_fit.ground_rejection_db(known, [1e6])[0]
    assert model_fit.ground_rejection_db(p, [1e6])[0] == pytest.approx(truth, abs=0.5)


def test_joined_blocks_match_the_joined_network(monkeypatch):
    # VSS to VOUT from the block responses joined by port algebra, against the same network with its
    # nodes joined. The block runs hold VREF, so the network's VREF feed is shorted here and the two
    # must agree to rounding.
    monkeypatch.setitem(model_fit.LOAD, "r_ref", 1e-9)
    p = model_fit.PARAMETERS
    frequency = np.array([1e4, 1e6, 1e7])
    ports = model_fit.closed_ground_response(model_fit.block_responses(p, frequency), frequency)
    assert -20 * np.log10(np.abs(ports)) == pytest.approx(model_fit.ground_rejection_db(p, frequency), abs=1e-3)


def test_swapped_pair_sign_fails(known, tmp_path):
    # the core's G current from VREF and from VSENSE with its sign swapped, as a pair with its inputs
    # exchanged would give; the model's pair cannot follow it
    responses = model_fit.block_responses(known, FREQUENCY)
    for drive in ("vref", "vsense"):
        responses[drive, "i_g_core"] = -responses[drive, "i_g_core"]
    write_runs(tmp_path, responses)
    with pytest.raises(model_fit.FitError, match="rms relative error"):
        model_fit.fit(model_fit.read_runs(tmp_path), report=print)


def test_missing_run_fails(known, tmp_path):
    write_runs(tmp_path, model_fit.block_responses(known, FREQUENCY))
    (tmp_path / "block_vss.dat").unlink()
    with pytest.raises(model_fit.FitError, match="no such file"):
        model_fit.read_runs(tmp_path)


def test_garbled_row_fails(known, tmp_path):
    write_runs(tmp_path, model_fit.block_responses(known, FREQUENCY))
    path = tmp_path / "block_vout.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_fit.FitError, match="not numeric"):
        model_fit.read_runs(tmp_path)


def test_wrong_header_fails(known, tmp_path):
    write_runs(tmp_path, model_fit.block_responses(known, FREQUENCY))
    path = tmp_path / "block_pb.dat"
    path.write_text(path.read_text().replace("v_pb v_pb", "v_fb v_fb", 1))
    with pytest.raises(model_fit.FitError, match="header"):
        model_fit.read_runs(tmp_path)


def test_missing_dc_record_fails(known, tmp_path):
    write_runs(tmp_path, model_fit.block_responses(known, FREQUENCY), dc={k: v for k, v in DC.items() if k != "i_tail"})
    with pytest.raises(model_fit.FitError, match="no i_tail"):
        model_fit.read_runs(tmp_path)


def test_short_band_fails(known, tmp_path):
    frequency = np.logspace(3, 7, 41)
    write_runs(tmp_path, model_fit.block_responses(known, frequency), frequency=frequency)
    with pytest.raises(model_fit.FitError, match="the fit needs"):
        model_fit.fit(model_fit.read_runs(tmp_path), report=print)


def test_fitted_network_agrees_with_the_circuit(fitted, known):
    # the fitted network against the known circuit, the comparison that the model testbench makes
    p, _ = fitted
    frequency = [1e6]
    for drive in ("vss", "vdd"):
        model = model_fit.buffer_response(p, frequency, drive)[0]
        reference = model_fit.buffer_response(known, frequency, drive)[0]
        assert model_fit.agrees(model, reference), model_fit.compare(model, reference)


def test_sign_flipped_response_is_refused(known):
    # VSS mirrored about VSSQ inside a model: the same magnitude, the phase 180 deg away
    reference = model_fit.buffer_response(known, [1e6])[0]
    magnitude, phase = model_fit.compare(-reference, reference)
    assert abs(magnitude) < 1e-9
    assert abs(abs(phase) - 180) < 1e-6
    assert not model_fit.agrees(-reference, reference)


def read_card(path):
    card = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, value = line.partition("=")
            card[name.strip()] = float(value)
    return card


def test_network_without_cc_is_refused():
    # the network fitted at tt with the compensation capacitor left out
    fitted_tt = read_card(Path(__file__).parent / "cases" / "model_card_tt.txt")
    reference = model_fit.buffer_response(fitted_tt, [1e6])[0]
    model = model_fit.buffer_response(dict(fitted_tt, cc=1e-18), [1e6])[0]
    print("without Cc: %.2f dB, %.1f deg" % model_fit.compare(model, reference))
    assert not model_fit.agrees(model, reference)


def test_zero_response_cannot_be_compared(known):
    reference = model_fit.buffer_response(known, [1e6])[0]
    with pytest.raises(model_fit.FitError, match="zero or not finite"):
        model_fit.compare(0, reference)


def test_parameter_at_a_bound_fails(known, tmp_path):
    # a circuit with no capacitance from PB to VSS drives c_pb_vss to the fit's floor
    circuit_without = dict(known, c_pb_vss=1e-20)
    write_runs(tmp_path, model_fit.block_responses(circuit_without, FREQUENCY))
    with pytest.raises(model_fit.FitError, match="ended at a bound"):
        model_fit.fit(model_fit.read_runs(tmp_path), report=print)
