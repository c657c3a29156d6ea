#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_rules.py   Latch-up tie reach and wide-metal spacing check
# ----------------------------------------------------------------------------
# Usage: layout_rules.py LAYOUT.gds [--top CELL]
# Exit status: 0 when every rule holds, 1 on a violation, 2 when the check
# can't run.

import argparse
import math
import sys

try:
    import klayout.db as db
except ImportError:
    print("layout_rules: the klayout Python module is missing", file=sys.stderr)
    sys.exit(2)

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
# Widths, runs and spaces in um. A line is wide where it stays wide after an
# opening by half the width, and a run is the projection of one edge on the
# other.

TIE_REACH = 20.0

SPACING = [
    # rule      layer  width  run    space
    ("M1.e",    8,     0.30,  1.0,   0.22),
    ("M1.f",    8,     10.0,  10.0,  0.60),
    ("M2.e",    10,    0.39,  1.0,   0.24),
    ("M2.f",    10,    10.0,  10.0,  0.60),
    ("M3.e",    30,    0.39,  1.0,   0.24),
    ("M3.f",    30,    10.0,  10.0,  0.60),
    ("M4.e",    50,    0.39,  1.0,   0.24),
    ("M4.f",    50,    10.0,  10.0,  0.60),
    ("M5.e",    67,    0.39,  1.0,   0.24),
    ("M5.f",    67,    10.0,  10.0,  0.60),
    ("TM2.bR",  134,   5.0,   50.0,  5.0),
]

ACTIV, PSD, NWELL, METAL1 = 1, 14, 31, 8


class CannotRun(Exception):
    pass


def read(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CannotRun(f"{path} can't be read: {str(error).splitlines()[0]}")
    tops = [cell for cell in layout.top_cells()]
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotRun(f"{path} has no cell {top_name}")
    elif len(tops) != 1:
        raise CannotRun(f"{path} has {len(tops)} top cells; name one with --top")
    else:
        top = tops[0]
    for number, name in ((ACTIV, "Activ"), (METAL1, "Metal1")):
        index = layout.find_layer(number, 0)
        if index is None or db.Region(top.begin_shapes_rec(index)).is_empty():
            raise CannotRun(f"{path} holds no {name} ({number}/0) under {top.name}")
    return layout, top


def region(layout, top, number):
    index = layout.find_layer(number, 0)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def places(boxes, dbu):
    shown = [f"({(box.left + box.right) / 2 * dbu:.2f}, {(box.bottom + box.top) / 2 * dbu:.2f})" for box in boxes[:3]]
    return ", ".join(shown) + (f" and {len(boxes) - 3} more" if len(boxes) > 3 else "")


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
# The reach of every tie is its Minkowski sum with a polygon inscribed in a
# 20 um circle, so a corner is never credited with more than 20 um. Ties are
# cut into trapezoids first, because a ring's hole must not be filled.

def tie_reach(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    radius = TIE_REACH / dbu
    sides = 64
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * at / sides)),
                                  round(radius * math.sin(2 * math.pi * at / sides))) for at in range(sides)])
    reach = ties.decompose_trapezoids_to_region().minkowski_sum(circle).merged()
    beyond = nplus - reach
    boxes = [polygon.bbox() for polygon in beyond.each()]
    if boxes:
        return False, f"{len(boxes)} N+ areas outside an n-well lie beyond {TIE_REACH:g} um of a substrate tie, at {places(boxes, dbu)}"
    return True, f"{nplus.count()} N+ areas outside n-wells, each within {TIE_REACH:g} um of one of {ties.count()} substrate ties"


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def spacing(layout, top, number, width, run, space):
    dbu = layout.dbu
    metal = region(layout, top, number)
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return True, f"no line wider than {width:g} um"
    pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1)
    boxes = [pair.bbox() for pair in pairs.each()]
    if boxes:
        return False, f"{len(boxes)} spaces under {space:g} um beside lines wider than {width:g} um over runs above {run:g} um, at {places(boxes, dbu)}"
    return True, f"{wide.count()} wide areas, none nearer than {space:g} um over a run above {run:g} um"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a drawn layout")
    parser.add_argument("layout")
    parser.add_argument("--top", default="")
    args = parser.parse_args()

    try:
        layout, top = read(args.layout, args.top)
        results = [("LU.b", *tie_reach(layout, top))]
        for rule, number, width, run, space in SPACING:
            results.append((rule, *spacing(layout, top, number, width, run, space)))
    except CannotRun as error:
        print(f"layout_rules: can't run: {error}")
        return 2

    failed = 0
    for rule, passed, text in results:
        print(f"{rule:<8} {'pass' if passed else 'FAIL'}  {text}")
        failed += not passed
    print(f"layout_rules: {failed} of {len(results)} rules violated in {args.layout} ({top.name})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
