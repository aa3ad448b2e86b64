#!/usr/bin/env python3
"""Measure the latch-up tie distance (LU.b) and the wide-line spacing rules on a drawn GDS.

Needs KLayout's Python module, so run it as: $PYTHON_EXE layout/rules.py build/gds/*.gds
"""

import argparse
import math
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("rules: the klayout module is missing, run this script with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LATCHUP_TIE_UM = 20.0

# (layer, line wider than, parallel run above, space), all um: M1.e, M1.f, Mx.e, Mx.f, TM2.bR
WIDE_SPACE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
] + [
    (name, width, run, space)
    for name in ("Metal2", "Metal3", "Metal4", "Metal5")
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# a 256-gon inscribed in the circle reads at most 0.008% long
DISK_SIDES = 256
TOLERANCE_UM = 0.001


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: can't read it as a layout ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path}: expected one top cell, found {names}; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disk(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def latchup_regions(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell

    # a tie is P+ Activ in the substrate that holds a contact under Metal1
    pplus = (activ & psd) - nwell
    contacts = region(layout, cell, CONT) & region(layout, cell, METAL1) & pplus
    ties = pplus.interacting(contacts)
    return nplus, ties


def largest_tie_distance(nplus, ties, dbu):
    """Largest distance in um from any point of the N+ area to the nearest tie.

    The distance D is the smallest d for which the ties, grown by a disk of radius d, cover every
    N+ area, so we bisect on d. The disk is an inscribed polygon, so the result errs long by less
    than 0.01%, and never short.
    """
    if nplus.is_empty():
        raise RuleError("no N+ Activ outside an NWell")
    if ties.is_empty():
        raise RuleError("no substrate tie (P+ Activ outside an NWell with a contact under Metal1)")

    def covered(radius_dbu):
        if radius_dbu <= 0:
            return (nplus - ties).is_empty()
        return (nplus - ties.minkowski_sum(disk(radius_dbu))).is_empty()

    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 2
    if covered(0):
        return 0.0
    step = max(1, round(TOLERANCE_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * dbu


def wide_space_violations(layout, cell):
    """Markers where a line beside a wide line is too close over a long parallel run.

    The wide part of a layer is what survives shrinking by half the width limit and growing back.
    Every edge of the layer is checked against the edges of that part with projection metrics.
    A pair of wide lines reports each side once, so the markers are merged before counting.
    """
    dbu = layout.dbu
    markers = []
    for name, width, run, space in WIDE_SPACE_RULES:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Metrics.Projection, None, round(run / dbu) + 1, None, False)
        found = db.Region()
        for pair in pairs.each():
            found.insert(pair.polygon(0))
        found.merge()
        markers += [(name, width, run, space, polygon) for polygon in found.each()]
    return markers


def measure(path, cell_name=None):
    """LU.b distance and wide-line markers of one GDS, with its database unit."""
    layout, cell = load(path, cell_name)
    nplus, ties = latchup_regions(layout, cell)
    return largest_tie_distance(nplus, ties, layout.dbu), wide_space_violations(layout, cell), layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="*", default=["build/gds/rom_core.gds"])
    parser.add_argument("--cell", help="cell to measure in a single GDS (default: the only top cell)")
    args = parser.parse_args(argv)
    if args.cell and len(args.gds) != 1:
        parser.error("--cell needs exactly one GDS")

    # every file is measured before any figure is printed, so a bad file leaves no figure
    results = []
    try:
        for path in args.gds:
            results.append((path, *measure(path, args.cell)))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for path, distance, markers, dbu in results:
        for name, width, run, space, polygon in markers:
            box = polygon.bbox()
            print(f"rules: {path}: {name} under {space} um beside a line over {width} um, run over {run} um, "
                  f"at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um", file=sys.stderr)
        if distance > LATCHUP_TIE_UM:
            print(f"rules: {path}: N+ lies up to {distance:.3f} um from a tie, LU.b allows {LATCHUP_TIE_UM} um",
                  file=sys.stderr)
        if len(results) > 1:
            print(f"{Path(path).name}: LU.b {distance:.3f} um, {len(markers)} wide-line violations")
    print(f"lub_max_um = {max(distance for _, distance, _, _ in results):.3f}")
    print(f"wide_space_violations = {sum(len(markers) for _, _, markers, _ in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
