# ==============================================================================
# layout/kit_rules.py
# LU.b and wide-metal spacing on a built GDS
# ==============================================================================

import argparse
import math
import os
import sys
from collections import namedtuple

import klayout.db as db

# Layer numbers from the kit's layer properties,
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
ACTIV      = (1, 0)
NSD_BLOCK  = (7, 21)
PSD        = (14, 0)
NWELL      = (31, 0)
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# Latch-up, in um
TIE_REACH  = 20.0
CIRCLE     = 64       # vertices of the polygon that stands for the 20 um circle

# Wide-metal spacing: (layer, wider than, run above, least space), in um
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
] + [
    (metal, width, run, space)
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0),
]

Violation = namedtuple("Violation", "rule x y text")


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_top(path, top_name=None):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")

    if top_name is not None:
        if not layout.has_cell(top_name):
            raise InputError(f"{path}: no cell named {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{path}: several top cells ({names}); name one with --top")
    return layout, tops[0]


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def circle(radius, dbu):
    # Vertices on the circle, so the polygon lies inside it and a part that
    # is only just within reach may be reported, never one beyond it.
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / CIRCLE)),
                       round(radius / dbu * math.sin(2 * math.pi * k / CIRCLE)))
              for k in range(CIRCLE)]
    return db.Polygon(points)


def check_latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell

    covered = ties.minkowski_sum(circle(TIE_REACH, layout.dbu)) if not ties.is_empty() else db.Region()
    found = []
    for polygon in (nplus - covered).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        centre = box.center()
        found.append(Violation(
            "LU.b", centre.x, centre.y,
            f"N+ area of {box.width():.3f} x {box.height():.3f} um outside an n-well "
            f"lies more than {TIE_REACH:g} um from a substrate tie"))
    return found


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def check_wide_spacing(layout, cell):
    found = []
    dbu = layout.dbu
    for metal, width, run, space in WIDE_RULES:
        shapes = region(layout, cell, METALS[metal])
        if shapes.is_empty():
            continue

        # An opening by half the width keeps only what is wider than it
        half = round(width / 2 / dbu)
        wide = shapes.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Wide parts against the rest of the metal, and against each other,
        # notches included
        limits = dict(metrics=db.Region.Euclidian, min_projection=round(run / dbu) + 1,
                      zero_distance_mode=db.Region.NeverIncludeZeroDistance)
        pairs = wide.separation_check(shapes - wide, round(space / dbu), **limits)
        pairs += wide.space_check(round(space / dbu), **limits)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if box in seen:
                continue
            seen.add(box)
            centre = box.to_dtype(dbu).center()
            found.append(Violation(
                f"{metal} wide spacing", centre.x, centre.y,
                f"{pair.distance() * dbu:.3f} um beside a line wider than {width:g} um "
                f"over a run above {run:g} um, needs {space:g} um"))
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file holds more than one")
    args = parser.parse_args(argv)

    try:
        layout, cell = read_top(args.gds, args.top)
    except InputError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    found = check_latchup(layout, cell) + check_wide_spacing(layout, cell)
    for violation in sorted(found, key=lambda v: (v.rule, v.x, v.y)):
        print(f"{violation.rule} at ({violation.x:.3f}, {violation.y:.3f}): {violation.text}")
    if found:
        print(f"kit_rules: {len(found)} violations in {cell.name} ({args.gds})")
        return 1
    print(f"kit_rules: {cell.name} ({args.gds}) meets LU.b and the wide-metal spacing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
