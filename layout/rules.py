"""Latch-up tie and wide-line space checks"""

import argparse
import collections
import math
import os
import sys

import klayout.db as db

# Layers of the kit's layer definitions (GDS layer, datatype)
# LU.b copies the latch-up derivation of the kit's DRC deck. The p-well is the layout extent less NWell,
# PWell block and a 1 nm ring along the DigiSub edge. N+ is Activ outside pSD and nSD block in that
# p-well, and a substrate tie is Activ under pSD in it. Gate poly over active stays in N+, as in the deck.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_DISTANCE = 20.0
DISK_POINTS = 256

WideRule = collections.namedtuple("WideRule", "name layer_name layer width run space excluded")

# Wide-line rules in um
# A line is wide where it is wider than `width`, and the space applies over a parallel run above `run`.
# TM2.bR is a recommended rule of the deck, which leaves lines inside IND out of the wide part.
WIDE_RULES = [
    WideRule("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22, None),
    WideRule("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6, None),
    WideRule("M2.e", "Metal2", METAL2, 0.39, 1.0, 0.24, None),
    WideRule("M2.f", "Metal2", METAL2, 10.0, 10.0, 0.6, None),
    WideRule("M3.e", "Metal3", METAL3, 0.39, 1.0, 0.24, None),
    WideRule("M3.f", "Metal3", METAL3, 10.0, 10.0, 0.6, None),
    WideRule("M4.e", "Metal4", METAL4, 0.39, 1.0, 0.24, None),
    WideRule("M4.f", "Metal4", METAL4, 10.0, 10.0, 0.6, None),
    WideRule("M5.e", "Metal5", METAL5, 0.39, 1.0, 0.24, None),
    WideRule("M5.f", "Metal5", METAL5, 10.0, 10.0, 0.6, None),
    WideRule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0, IND),
]


class InputError(Exception):
    pass


class TopCell:
    def __init__(self, path, cell_name=None):
        if not os.path.isfile(path):
            raise InputError(f"{path} does not exist")
        if os.path.getsize(path) == 0:
            raise InputError(f"{path} is empty")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise InputError(f"{path} can't be read: {error}") from None

        if cell_name is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise InputError(f"{path} needs --cell, its top cells are: {names}")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise InputError(f"{path} has no cell {cell_name}")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, microns):
        return int(round(microns / self.dbu))

    def point(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"


Outcome = collections.namedtuple("Outcome", "violations worst locations")


def disk(radius):
    return db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), DISK_POINTS)


def uncovered(nplus, ties, radius):
    return (nplus - ties.minkowski_sum(disk(radius))).merged()


def latchup_ties(chip):
    # derive the p-well, N+ and ties
    activ = chip.region(ACTIV)
    if activ.is_empty():
        raise InputError(f"cell {chip.cell.name} has no active area")
    digisub = chip.region(DIGISUB)
    digisub_ring = digisub - digisub.sized(-chip.units(0.001))
    pwell = db.Region(chip.cell.bbox()) - chip.region(NWELL) - chip.region(PWELL_BLOCK) - digisub_ring
    psd = chip.region(PSD)
    nplus = ((activ - (psd + chip.region(NSD_BLOCK))) & pwell).merged()
    ties = ((activ & psd) & pwell).merged()
    print(f"rules: LU.b: {nplus.count()} N+ areas outside n-wells, {ties.count()} substrate ties")

    if nplus.is_empty():
        return Outcome(0, None, [])

    # flag every part beyond the limit
    # The deck passes a whole N+ area once any part of it is near a tie, so this check is stricter.
    limit = chip.units(TIE_DISTANCE)
    if ties.is_empty():
        far = nplus
        worst = math.inf
    else:
        far = uncovered(nplus, ties, limit)
        worst = largest_distance(nplus, ties, limit, far.is_empty()) * chip.dbu

    locations = [f"LU.b: N+ from {chip.point(box.p1)} to {chip.point(box.p2)} um is beyond "
                 f"{TIE_DISTANCE:g} um of every substrate tie" for box in (polygon.bbox() for polygon in far.each())]
    return Outcome(far.count(), worst, locations)


def largest_distance(nplus, ties, limit, within_limit):
    # bisect the disk radius that just covers every N+ area
    if within_limit:
        low, high = 0, limit
    else:
        low, high = limit, int((nplus + ties).bbox().perimeter() / 2) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def facing_pairs(metal, narrow, wide, space, run):
    # pair every wide part with the narrow parts and with the other wide parts
    pairs = narrow.separation_check(wide, space, False, db.Region.Euclidian, None, run, None)
    pairs += wide.space_check(space, False, db.Region.Euclidian, None, run, None)

    # drop joints and pairs with metal between them
    # The narrow parts are left out of the wide-to-wide check, so they can't shield it themselves.
    return [pair for pair in pairs.each()
            if pair.distance() > 0 and (db.Region(pair.polygon(0)) & metal).is_empty()]


def wide_line_space(chip, rule):
    metal = chip.region(rule.layer)
    if metal.is_empty():
        print(f"rules: {rule.name}: no {rule.layer_name}")
        return Outcome(0, None, [])

    # split the lines into parts wider and narrower than the rule's width
    half = chip.units(rule.width) // 2
    base = metal if rule.excluded is None else metal - chip.region(rule.excluded)
    wide = base.sized(-half).sized(half) & metal
    narrow = metal - wide
    if wide.is_empty():
        print(f"rules: {rule.name}: no {rule.layer_name} wider than {rule.width:g} um")
        return Outcome(0, None, [])

    # check the space, then search twice as far for the smallest one
    space = chip.units(rule.space)
    run = chip.units(rule.run) + 1
    pairs = facing_pairs(metal, narrow, wide, space, run)
    nearby = facing_pairs(metal, narrow, wide, 2 * space, run)
    smallest = min(pair.distance() for pair in nearby) * chip.dbu if nearby else None

    locations = [f"{rule.name}: space {pair.distance() * chip.dbu:.3f} um at {chip.point(pair.bbox().center())} um, "
                 f"needs {rule.space:g} um beside {rule.layer_name} wider than {rule.width:g} um"
                 for pair in pairs]
    found = f"smallest space {smallest:.3f} um" if smallest is not None else f"none closer than {2 * rule.space:g} um"
    print(f"rules: {rule.name}: {len(pairs)} violations, {found}")
    return Outcome(len(pairs), smallest, locations)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line space rules on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, needed when the file has several")
    args = parser.parse_args(argv)

    # read the layout
    try:
        chip = TopCell(args.gds, args.cell)
        print(f"rules: reading {args.gds}, cell {chip.cell.name}")
        latchup = latchup_ties(chip)
    except InputError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    # check every wide-line rule
    outcomes = [(rule, wide_line_space(chip, rule)) for rule in WIDE_RULES]
    spaced = sorted(((outcome.worst - rule.space, rule, outcome.worst) for rule, outcome in outcomes
                     if outcome.worst is not None), key=lambda entry: entry[0])
    wide_violations = sum(outcome.violations for _, outcome in outcomes)

    # report both rules
    for location in latchup.locations:
        print(location)
    for _, outcome in outcomes:
        for location in outcome.locations:
            print(location)
    if latchup.worst is None:
        distance = "no N+ outside an n-well"
    elif latchup.worst == math.inf:
        distance = "no substrate tie at all"
    else:
        distance = f"largest N+ to tie distance {latchup.worst:.3f} um"
    print(f"LU.b: {latchup.violations} violations, {distance} (limit {TIE_DISTANCE:g} um)")
    if spaced:
        _, rule, worst = spaced[0]
        figure = f"worst {worst:.3f} um on {rule.layer_name} ({rule.name} needs {rule.space:g} um)"
    else:
        figure = "no wide line near another line"
    print(f"wide-line space: {wide_violations} violations, {figure}")

    passed = latchup.violations == 0 and wide_violations == 0
    print("rules: pass" if passed else "rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
