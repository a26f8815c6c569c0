#!/usr/bin/env python3
"""Latch-up and wide-metal spacing check."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 drawing layers
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0
CIRCLE_POINTS = 64

# rule, metal, line wider than, run above, least space (um)
SPACING = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for n in range(2, 6):
    SPACING += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60)]
SPACING += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]


class RuleError(Exception):
    pass


def load(path, top_name):
    if not Path(path).is_file():
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"no cell {top_name} in {path}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"no top cell in {path}")
    if len(tops) > 1:
        names = " ".join(cell.name for cell in tops)
        raise RuleError(f"several top cells in {path} ({names}), name one")
    return layout, tops[0]


def flat(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def violations(count):
    return f"{count} violation" if count == 1 else f"{count} violations"


def where(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def check_latchup(layout, top):
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    if activ.is_empty():
        raise RuleError(f"no Activ {ACTIV[0]}/{ACTIV[1]} in {top.name}")

    # split Activ as the kit does
    no_pwell = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    psd = flat(layout, top, PSD)
    nplus = activ - psd - flat(layout, top, NSD_BLOCK) - no_pwell
    ties = (activ & psd) - no_pwell
    if nplus.is_empty():
        raise RuleError(f"no N+ Activ outside NWell in {top.name}")
    print(f"LU.b: {nplus.count()} N+ areas, {ties.count()} substrate ties")

    # Grow the ties by a polygon inscribed in the reach circle, with its corners rounded toward
    # the centre. The zone then never passes the reach and falls short of it by less than 0.13 %.
    radius = TIE_REACH / dbu
    circle = db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    far = nplus - ties.minkowski_sum(circle).merged()

    if far.is_empty():
        print("LU.b: 0 violations")
        return 0
    worst = max(far.each(), key=lambda polygon: polygon.area())
    print(f"LU.b: {violations(far.count())}, worst {worst.area() * dbu * dbu:.2f} um2 of N+ "
          f"beyond {TIE_REACH:g} um of a tie at {where(worst.bbox(), dbu)}")
    return far.count()


def check_spacing(layout, top):
    dbu = layout.dbu
    metals = {name: flat(layout, top, spec) for name, spec in METALS.items()}
    if metals["Metal1"].is_empty():
        raise RuleError(f"no Metal1 {METALS['Metal1'][0]}/{METALS['Metal1'][1]} in {top.name}")
    inductor = flat(layout, top, IND)

    total = 0
    found = []
    for rule, name, width, run, space in SPACING:
        metal = metals[name]
        if metal.is_empty():
            print(f"{rule}: no {name} drawn")
            continue

        # find lines wider than the limit
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if name == "TopMetal2":
            wide -= inductor

        # Measure without shielding, because each wide line's own copy in the metal would shield
        # it from every neighbour that is wide too. A gap between two wide lines then gives two
        # edge pairs, so count the merged markers.
        pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1,
                                       shielded=False)
        count = pairs.polygons().merged().count()
        print(f"{rule}: {violations(count)} ({name} {space:g} um beside lines wider than "
              f"{width:g} um over a run above {run:g} um)")
        total += count
        found += [(space - pair.distance() * dbu, rule, pair, space) for pair in pairs.each()]

    if not found:
        print("wide-line spacing: 0 violations")
        return 0
    _, rule, pair, space = max(found, key=lambda violation: violation[0])
    print(f"wide-line spacing: {violations(total)}, worst {rule} space "
          f"{pair.distance() * dbu:.3f} um of {space:g} um at {where(pair.bbox(), dbu)}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell, needed when the file holds several")
    arguments = parser.parse_args(argv)

    try:
        print(f"reading {arguments.gds}")
        layout, top = load(arguments.gds, arguments.top)
        print(f"top cell {top.name}, database unit {layout.dbu:g} um")
        latchup = check_latchup(layout, top)
        spacing = check_spacing(layout, top)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    if latchup or spacing:
        print("rules: FAIL")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
