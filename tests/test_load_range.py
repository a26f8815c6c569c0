"""Load-range search on margins with known answers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import load_range  # noqa: E402

GRID = [2.5 * step for step in range(1, 17)]
FLOOR = 55.0


def falling(load):
    """Crosses 55 deg at 12.5 pF."""
    return 70.0 - 1.2 * load


def search(margin, grid=GRID):
    runs = []

    def measure(load):
        runs.append(load)
        return margin(load)

    return load_range.find_limit({load: margin(load) for load in grid}, measure, FLOOR), runs


def test_known_crossing():
    limit, runs = search(lambda load: 70.0 - 1.2 * (load - 0.3))
    assert limit.low < 12.8 <= limit.high
    assert limit.high - limit.low <= load_range.RESOLUTION_PF
    assert len(runs) == 4
    assert all(limit.points[load] >= FLOOR for load in limit.points if load <= limit.low)


def test_crossing_on_a_grid_load_passes():
    limit, _ = search(falling)
    assert limit.low == 12.5
    assert limit.high - limit.low <= load_range.RESOLUTION_PF


def test_never_crosses_within_the_grid():
    limit, runs = search(lambda load: 80.0 - 0.1 * load)
    assert (limit.low, limit.high) == (40.0, None)
    assert runs == []


def test_fails_at_the_smallest_load():
    limit, runs = search(lambda load: 50.0 - load)
    assert (limit.low, limit.high) == (None, 2.5)
    assert runs == []


def test_rising_margin_gives_no_range():
    limit, _ = search(lambda load: 40.0 + load)
    assert limit.low is None


def test_recovery_above_a_miss_does_not_extend_the_range():
    limit, _ = search(lambda load: 50.0 if 10 < load < 20 else 60.0)
    assert limit.low < 10.25 and limit.high <= 12.5


@pytest.mark.parametrize("grid", [[3.0, 7.0, 12.0, 30.0], [30.0, 12.0, 7.0, 3.0]])
def test_uneven_grid_in_either_order(grid):
    limit, _ = search(falling, grid)
    assert limit.low <= 12.5 < limit.high
    assert limit.high - limit.low <= load_range.RESOLUTION_PF
    assert limit.low >= 12.0


@pytest.mark.parametrize("garbled", [None, float("nan"), float("inf"), "58.1", True])
def test_garbled_margin_on_the_grid_fails(garbled):
    grid = {load: falling(load) for load in GRID}
    grid[7.5] = garbled
    with pytest.raises(load_range.LoadRangeError):
        load_range.find_limit(grid, falling, FLOOR)


def test_garbled_margin_in_the_bisection_fails():
    with pytest.raises(load_range.LoadRangeError):
        load_range.find_limit({load: falling(load) for load in GRID}, lambda load: None, FLOOR)


@pytest.mark.parametrize("grid", [{10.0: 60.0}, {0.0: 60.0, 10.0: 50.0}, {-5.0: 60.0, 10.0: 50.0}])
def test_garbled_grid_fails(grid):
    with pytest.raises(load_range.LoadRangeError):
        load_range.find_limit(grid, falling, FLOOR)


def test_margin_from_a_log(tmp_path):
    (tmp_path / "post.log").write_text("cut vsense: 53.9 dB\nphase_margin_deg = 55.12\nphase_margin_g_deg = 65.67\n")
    assert load_range.margin_from(tmp_path) == 55.12
    (tmp_path / "post.log").write_text("phase_margin_deg = 5x.1\n")
    assert load_range.margin_from(tmp_path) is None
    (tmp_path / "post.log").unlink()
    assert load_range.margin_from(tmp_path) is None
