"""Matched groups in the core's floorplan."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import beico_core  # noqa: E402

SPICE = [str(ROOT / path) for path in beico_core.SPICE]


def placements(rows, fingers=2):
    """Units of the named devices, row after row, each row starting at x = 0."""
    placed = []
    for index, names in enumerate(rows):
        print(f"  row {index + 1}: {' '.join(names)}")
        x = 0.0
        for name in names:
            unit = beico_core.Unit("nmos", 1.0, 0.8, fingers, "VSS", name, "DG", name)
            placed.append((name, unit.fingers, x, x + unit.slot, -6.0 * index))
            x += unit.slot
    return placed


def floorplan(devices):
    rows = beico_core.build_rows(devices)
    plan = beico_core.Floorplan(rows)
    beico_core.check_floorplan(plan, devices)
    return rows


@pytest.mark.parametrize("rows", [
    [["A", "B", "B", "A"]],
    [["A", "B", "B", "A"], ["B", "A", "A", "B"]],
    [["A", "B"], ["B", "A"]],
], ids=["ABBA", "ABBA over BAAB", "AB over BA"])
def test_common_centroid_accepted(rows):
    print("arranging a matched pair")
    x, _ = beico_core.check_matched(placements(rows), ["A"], ["B"])
    print(f"  accepted, centroid at x = {x:.3f} um")


@pytest.mark.parametrize("rows, message", [
    ([["A", "A", "B", "B"]], "centroids differ"),
    ([["A", "A", "B", "B"], ["A", "A", "B", "B"]], "centroids differ"),
    ([["A", "B", "B", "A", "B"]], "4 and 6 fingers"),
    ([["A", "B"], ["B", "A"], ["A", "B", "B", "A"]], "off the middle"),
], ids=["AABB", "AABB over AABB", "ABBAB", "leaning left"])
def test_arrangement_refused(rows, message):
    print("arranging a matched pair")
    with pytest.raises(ValueError, match=message) as refusal:
        beico_core.check_matched(placements(rows), ["A"], ["B"])
    print(f"  refused: {refusal.value}")


@pytest.mark.parametrize("pieces, per_row", [(5, 10), (5, 4), (9, 4)])
def test_odd_count_interleaves_off_centre(pieces, per_row):
    print(f"interleaving {pieces} units a side, {per_row} to a row")
    rows = beico_core.interleave("A", "B", pieces, per_row)
    with pytest.raises(ValueError, match="centroids differ") as refusal:
        beico_core.check_matched(placements(rows), ["A"], ["B"])
    print(f"  refused: {refusal.value}")


def test_netlist_floorplan_accepted():
    print("building the floorplan of the netlists")
    devices = beico_core.read_devices(SPICE)
    beico_core.check_devices(devices)
    rows = floorplan(devices)

    # check each row ends in dummies tied to its rail
    for row in rows:
        rail = "VDD" if row.kind == "pmos" else "VSS"
        for unit in (row.units[0], row.units[-1]):
            assert unit.name.endswith("_dummy"), f"row {row.name} ends in {unit.name}"
            assert set(unit.nets.values()) == {rail}
        print(f"  row {row.name}: {len(row.units)} units, {row.width:.2f} um, dummies on {rail}")


def test_pair_aabb_refused(monkeypatch):
    print("building the floorplan with the pair arranged AABB AABB")
    monkeypatch.setattr(beico_core, "PAIR", ["XPO1", "XPO2", "XPD1", "XPD2", "XPO3", "XPO4", "XPD3", "XPD4"])
    with pytest.raises(ValueError, match="centroids differ") as refusal:
        floorplan(beico_core.read_devices(SPICE))
    print(f"  refused: {refusal.value}")


def test_pair_unit_missing_refused(monkeypatch):
    print("building the floorplan with XPD4 left out of the pair row")
    monkeypatch.setattr(beico_core, "PAIR", ["XPO1", "XPD1", "XPD2", "XPO2", "XPD3", "XPO3", "XPO4"])
    with pytest.raises(ValueError, match="XPD4: 0.00 um drawn") as refusal:
        floorplan(beico_core.read_devices(SPICE))
    print(f"  refused: {refusal.value}")


def test_lower_odd_count_refused():
    print("building the floorplan with 45 fingers a side in the lower mirror (9 units of 5)")
    devices = beico_core.read_devices(SPICE)
    for name in ("XMND", "XMNO"):
        devices[name].update(w=45.0, ng=45)
    with pytest.raises(ValueError, match="centroids differ") as refusal:
        floorplan(devices)
    print(f"  refused: {refusal.value}")


def test_lower_sizes_differ_refused():
    print("building the floorplan with 40 fingers on XMND and 35 on XMNO")
    devices = beico_core.read_devices(SPICE)
    devices["XMNO"].update(w=35.0, ng=35)
    with pytest.raises(ValueError, match="must match") as refusal:
        floorplan(devices)
    print(f"  refused: {refusal.value}")
