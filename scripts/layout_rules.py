#!/usr/bin/env python3
"""Measure the SG13G2 latch-up rule LU.b and the wide-line spacing rules on GDS files.

Run: python3 scripts/layout_rules.py build/gds/*.gds
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# metal layers, from the SG13G2 GDS layer map
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# front-end layers, from the layer definitions of the kit's KLayout DRC deck
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LU.b (SG13G2 layout rules, section 7.2): every part of an N+ area outside an N-well lies within
# 20 um of a substrate tie.
# As in the deck's general derivations, an N+ area is Activ without pSD or nSD:block, and a
# substrate tie is Activ with pSD. Both count only in the p-well, which is everything outside
# NWell and PWell:block.
LU_B_UM = 20.0

# the circle of the distance check is an inscribed polygon, so a point is never taken as nearer
# to a tie than it is; at 20 um the polygon errs by at most 1.5 nm
CIRCLE_POINTS = 256


@dataclass
class SpacingRule:
    name: str
    layer: str
    space: float
    wider_than: float
    run_above: float


# wide-line spacing, SG13G2 layout rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
SPACING_RULES = [SpacingRule("M1.e", "Metal1", 0.22, 0.3, 1.0), SpacingRule("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for level in range(2, 6):
    SPACING_RULES += [
        SpacingRule("Mn.e", f"Metal{level}", 0.24, 0.39, 1.0),
        SpacingRule("Mn.f", f"Metal{level}", 0.6, 10.0, 10.0),
    ]
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# neighbours are searched this far beyond each rule's space, so that a margin is printed
SEARCH_UM = 2.0


class LayoutError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} is empty")
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
        for i in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def farthest_from_ties(layout, top):
    """Largest distance in um from any point of an N+ area outside an N-well to a substrate tie.

    Returns None when there is no such N+ area and math.inf when there is no tie.
    """
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    well = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - well
    ties = (activ & psd) - well
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    def covered(distance):
        grown = ties.minkowski_sum(circle(distance)).merged() if distance > 0 else ties
        return (nplus - grown).is_empty()

    if covered(0):
        return 0.0
    extent = nplus.bbox() + ties.bbox()
    low, high = 0, extent.width() + extent.height()
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


def spacing_margins(layout, top):
    """Smallest (space - rule) in um for each spacing rule with a neighbour in reach."""
    dbu = layout.dbu
    margins = []
    for rule in SPACING_RULES:
        metal = region(layout, top, METALS[rule.layer])
        if metal.is_empty():
            continue
        half = round(rule.wider_than / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        reach = round((rule.space + SEARCH_UM) / dbu)
        run = round(rule.run_above / dbu) + 1
        pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None, run)
        if pairs.is_empty():
            continue
        nearest = min(pairs.each(), key=lambda pair: pair.distance())
        centre = nearest.bbox().center()
        margins.append((nearest.distance() * dbu - rule.space, rule, centre.x * dbu, centre.y * dbu))
    return margins


def check(path):
    """Print the margins of one file; return True when both rules hold."""
    layout, top = load(path)
    print(f"{path} ({top.name})")
    clean = True

    distance = farthest_from_ties(layout, top)
    if distance is None:
        print("  LU.b: no N+ area outside an N-well")
    elif math.isinf(distance):
        print("  LU.b: N+ area outside an N-well and no substrate tie, violated")
        clean = False
    else:
        margin = LU_B_UM - distance
        verdict = "met" if margin >= 0 else "violated"
        print(f"  LU.b margin_um = {margin:.3f} (farthest N+ point {distance:.3f} um from a tie), {verdict}")
        clean &= margin >= 0

    margins = spacing_margins(layout, top)
    if not margins:
        print(f"  wide-line spacing: no wide line with a neighbour within {SEARCH_UM} um of its space")
    for margin, rule, x, y in margins:
        verdict = "met" if margin >= 0 else "violated"
        print(f"  {rule.name} {rule.layer} margin_um = {margin:.3f} at ({x:.3f}, {y:.3f}), {verdict}")
    if margins:
        margin, rule, _, _ = min(margins, key=lambda item: item[0])
        print(f"  wide-line spacing margin_um = {margin:.3f} ({rule.name}, {rule.layer})")
        clean &= margin >= 0
    return clean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        try:
            if not check(path):
                status = max(status, 1)
        except LayoutError as error:
            print(f"error: {error}")
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
