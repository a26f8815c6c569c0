"""LU.b and wide-line spacing on small drawn layouts."""

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "IND": (27, 0),
    **rules.METALS,
}
NARROW = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}

# An N+ area with its tie and one narrow Metal1 line, far from every case, so that both rules
# have something to measure.
BASE = [
    ("Activ", -200, -200, -199, -199),
    ("Activ", -197, -200, -196, -199),
    ("pSD", -197.2, -200.2, -195.8, -198.8),
    ("Metal1", -200, -195, -199.84, -190),
]


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, *corners in boxes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def measure(tmp_path, capsys, description, boxes):
    print(f"drawing {description}")
    path = write(tmp_path / "case.gds", BASE + boxes)
    code = rules.main([str(path)])
    captured = capsys.readouterr()
    print(captured.out, end="")
    failing = {rule for rule, count in re.findall(r"^(\S+): (\d+) violations?", captured.out, re.M)
               if int(count) and rule != "wide-line"}
    return code, failing, captured


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


# LU.b cases: description, boxes, whether the rule holds
LATCHUP = [
    ("N+ 1 um square, tie 15 um from its far edge",
     [("Activ", 0, 0, 1, 1)] + tie(15, 0, 16, 1), True),
    ("N+ 1 um square, tie 25 um from its far edge",
     [("Activ", 0, 0, 1, 1)] + tie(25, 0, 26, 1), False),
    ("N+ 1 um square, tie 19.9 um from its far edge",
     [("Activ", 0, 0, 1, 1)] + tie(19.9, 0, 20.9, 1), True),
    ("N+ 1 um square, tie 20.1 um from its far edge",
     [("Activ", 0, 0, 1, 1)] + tie(20.1, 0, 21.1, 1), False),
    ("N+ 1 um square, tie 19.8 um away across the diagonal",
     [("Activ", 0, 0, 1, 1)] + tie(14, 14, 15, 15), True),
    ("N+ 1 um square, tie 20.1 um away across the diagonal",
     [("Activ", 0, 0, 1, 1)] + tie(14.2, 14.2, 15.2, 15.2), False),
    ("N+ strip 30 um long with a tie beside one end only",
     [("Activ", 0, 0, 30, 1)] + tie(0, 2, 1, 3), False),
    ("N+ inside NWell with no tie near it",
     [("NWell", -1, -1, 3, 3), ("Activ", 0, 0, 1, 1)], True),
    ("N+ 5 um from P+ Activ that lies inside NWell",
     [("Activ", 0, 0, 1, 1), ("NWell", 4, -1, 8, 3)] + tie(5, 0, 6, 1), False),
    ("N+ at the centre of a tie ring 60 um wide",
     [("Activ", 29.5, 29.5, 30.5, 30.5)] + tie(0, 0, 60, 1) + tie(0, 59, 60, 60)
     + tie(0, 0, 1, 60) + tie(59, 0, 60, 60), False),
    ("N+ 3 um inside a tie ring 60 um wide",
     [("Activ", 4, 4, 5, 5)] + tie(0, 0, 60, 1) + tie(0, 59, 60, 60)
     + tie(0, 0, 1, 60) + tie(59, 0, 60, 60), True),
]


@pytest.mark.parametrize("description, boxes, holds", LATCHUP, ids=[case[0] for case in LATCHUP])
def test_latchup(tmp_path, capsys, description, boxes, holds):
    code, failing, _ = measure(tmp_path, capsys, description, boxes)
    assert code == (0 if holds else 1)
    assert failing == (set() if holds else {"LU.b"})


def pair(metal, width, space, run):
    """A wide line and a narrow neighbour that runs beside it for run um."""
    narrow = NARROW[metal]
    return [
        (metal, 0, 0, width, run + 2),
        (metal, width + space, 1, width + space + narrow, 1 + run),
    ]


# spacing cases: metal, line width, space, run, rule that must fail or None
SPACING = [
    ("Metal1", 0.31, 0.21, 5, "M1.e"),
    ("Metal1", 0.31, 0.22, 5, None),
    ("Metal1", 0.29, 0.20, 5, None),
    ("Metal1", 0.30, 0.20, 5, None),
    ("Metal1", 0.31, 0.20, 1.1, "M1.e"),
    ("Metal1", 0.31, 0.20, 1.0, None),
    ("Metal1", 0.31, 0.20, 0.9, None),
    ("Metal1", 10.5, 0.55, 11, "M1.f"),
    ("Metal1", 10.5, 0.60, 11, None),
    ("Metal1", 9.9, 0.55, 11, None),
    ("Metal1", 10.5, 0.55, 9.9, None),
    ("Metal2", 0.40, 0.23, 5, "M2.e"),
    ("Metal2", 0.40, 0.24, 5, None),
    ("Metal2", 0.38, 0.22, 5, None),
    ("Metal2", 0.40, 0.22, 1.1, "M2.e"),
    ("Metal2", 0.40, 0.22, 0.9, None),
    ("Metal2", 10.5, 0.55, 11, "M2.f"),
    ("Metal2", 10.5, 0.60, 11, None),
    ("Metal2", 9.9, 0.55, 11, None),
    ("Metal2", 10.5, 0.55, 9.9, None),
    ("Metal3", 0.40, 0.23, 5, "M3.e"),
    ("Metal3", 0.40, 0.24, 5, None),
    ("Metal4", 0.40, 0.23, 5, "M4.e"),
    ("Metal4", 0.40, 0.24, 5, None),
    ("Metal5", 0.40, 0.23, 5, "M5.e"),
    ("Metal5", 0.40, 0.24, 5, None),
    ("Metal5", 10.5, 0.55, 11, "M5.f"),
    ("TopMetal2", 5.5, 4.9, 60, "TM2.bR"),
    ("TopMetal2", 5.5, 5.0, 60, None),
    ("TopMetal2", 4.9, 4.5, 60, None),
    ("TopMetal2", 5.5, 4.5, 51, "TM2.bR"),
    ("TopMetal2", 5.5, 4.5, 49, None),
]


@pytest.mark.parametrize("metal, width, space, run, rule", SPACING,
                         ids=[f"{m}-w{w}-s{s}-run{r}" for m, w, s, r, _ in SPACING])
def test_spacing(tmp_path, capsys, metal, width, space, run, rule):
    description = f"{metal} line {width} um wide, neighbour {space} um away over a run of {run} um"
    code, failing, _ = measure(tmp_path, capsys, description, pair(metal, width, space, run))
    assert code == (1 if rule else 0)
    assert failing == ({rule} if rule else set())


def test_worst_case_report(tmp_path, capsys):
    boxes = [("Activ", 0, 0, 1, 1)] + tie(25, 0, 26, 1) + pair("Metal1", 0.31, 0.21, 5)
    code, failing, captured = measure(tmp_path, capsys, "LU.b and M1.e failures together", boxes)
    assert code == 1
    assert failing == {"LU.b", "M1.e"}
    assert "worst 1.00 um2 of N+ beyond 20 um of a tie at (0.500, 0.500) um" in captured.out
    assert "worst M1.e space 0.210 um of 0.22 um at (0.415, 3.500) um" in captured.out
    assert captured.out.rstrip().endswith("rules: FAIL")


def test_notch_in_wide_line(tmp_path, capsys):
    boxes = [("Metal1", 0, 0, 1, 5), ("Metal1", 0, 0, 3, 1), ("Metal1", 1.2, 0, 3, 5)]
    code, failing, _ = measure(tmp_path, capsys, "Metal1 U with a notch 0.2 um wide and 4 um deep", boxes)
    assert code == 1
    assert failing == {"M1.e"}


def test_narrow_branch_of_wide_line(tmp_path, capsys):
    boxes = [("Metal1", 0, 0, 1, 5), ("Metal1", 1, 2, 4, 2.16), ("Metal1", 1.5, 2.36, 4, 2.52)]
    code, failing, _ = measure(tmp_path, capsys,
                               "narrow Metal1 branch of a wide line, 0.2 um from a narrow line", boxes)
    assert code == 0
    assert failing == set()


@pytest.mark.parametrize("length, holds", [(0.77, True), (1.1, False)])
def test_wide_patch_on_narrow_line(tmp_path, capsys, length, holds):
    boxes = [("Metal3", 0, 0, 20, 0.2), ("Metal3", 5, -0.43, 5 + length, 0.2), ("Metal3", 0, 0.41, 20, 0.61)]
    description = f"Metal3 line with a wide patch {length} um long, 0.21 um from a line 20 um long"
    code, failing, _ = measure(tmp_path, capsys, description, boxes)
    assert code == (0 if holds else 1)
    assert failing == (set() if holds else {"M3.e"})


def test_spacing_inductor(tmp_path, capsys):
    boxes = pair("TopMetal2", 5.5, 4.9, 60) + [("IND", -1, -1, 15, 65)]
    code, failing, _ = measure(tmp_path, capsys, "TopMetal2 pair 4.9 um apart under IND", boxes)
    assert code == 0
    assert failing == set()


def test_hierarchy_is_flattened(tmp_path, capsys):
    print("drawing two instances of a 0.31 um Metal1 line, 0.21 um apart")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    line = layout.create_cell("line")
    line.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 0.31, 5))
    for x in (0, 0.52):
        top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(x, 0))))
    for name, *corners in BASE:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*corners))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))

    assert rules.main([str(path)]) == 1
    output = capsys.readouterr().out
    print(output, end="")
    assert "M1.e: 1 violation " in output


def expect_error(capsys, arguments, message):
    code = rules.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    print(captured.out + captured.err, end="")
    assert code == 2
    assert message in captured.err
    assert "PASS" not in captured.out


def test_missing_file(tmp_path, capsys):
    print("reading a file that does not exist")
    expect_error(capsys, [tmp_path / "absent.gds"], "no such file")


def test_garbled_file(tmp_path, capsys):
    print("writing 4096 random bytes as a GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    expect_error(capsys, [path], "cannot read")


def test_truncated_file(tmp_path, capsys):
    print("writing the first half of a valid GDS, then 64 random bytes")
    whole = write(tmp_path / "whole.gds", BASE).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2] + random.Random(11).randbytes(64))
    expect_error(capsys, [path], "cannot read")


def test_empty_layout(tmp_path, capsys):
    print("writing a GDS with no cell")
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.write(str(path))
    expect_error(capsys, [path], "no top cell")


def test_no_activ(tmp_path, capsys):
    print("drawing Metal1 only")
    path = write(tmp_path / "metal.gds", [("Metal1", 0, 0, 0.2, 5)])
    expect_error(capsys, [path], "no Activ")


def test_no_nplus(tmp_path, capsys):
    print("drawing a tie and Metal1, with no N+")
    path = write(tmp_path / "tie.gds", tie(0, 0, 1, 1) + [("Metal1", 0, 0, 0.2, 5)])
    expect_error(capsys, [path], "no N+")


def test_no_metal1(tmp_path, capsys):
    print("drawing N+ and a tie, with no Metal1")
    path = write(tmp_path / "activ.gds", [("Activ", 0, 0, 1, 1)] + tie(5, 0, 6, 1))
    expect_error(capsys, [path], "no Metal1")


def test_top_cell_choice(tmp_path, capsys):
    print("drawing two top cells, top and spare")
    path = tmp_path / "two.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("top", "spare"):
        cell = layout.create_cell(name)
        for layer, *corners in BASE:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    layout.write(str(path))

    expect_error(capsys, [path], "several top cells")
    expect_error(capsys, [path, "absent"], "no cell absent")
    assert rules.main([str(path), "spare"]) == 0
    assert "top cell spare" in capsys.readouterr().out


def test_command_line(tmp_path):
    print("running the script on a passing layout and on a missing file")
    path = write(tmp_path / "case.gds", BASE)
    passing = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                             capture_output=True, text=True)
    print(passing.stdout, end="")
    assert passing.returncode == 0
    assert passing.stdout.rstrip().endswith("rules: PASS")

    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                             capture_output=True, text=True)
    print(missing.stderr, end="")
    assert missing.returncode != 0
    assert "no such file" in missing.stderr
