import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# LAYERS
# GDS numbers of the kit's KLayout DRC runset (rule_decks/layers_def.drc), and its derivations in
# ihp-sg13g2.drc: N+ Activ is Activ under neither pSD nor nSD:block, PWell is wherever there is neither
# NWell nor PWell:block, and a pSD-PWell tie is P+ Activ (Activ and pSD) in PWell.
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_DISTANCE = 20.0  # LU.b, um
CIRCLE_POINTS = 256
RESOLUTION = 0.002


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    width: float  # a line wider than this
    run: float  # over a parallel run longer than this
    space: float


# WIDE-LINE SPACING
# M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR of the kit's rule table (drc/docs/main_rules.md).
SPACING_RULES = (
    SpacingRule("M1.e", METAL1, 0.3, 1.0, 0.22),
    SpacingRule("M1.f", METAL1, 10.0, 10.0, 0.6),
    *(rule for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for rule in (SpacingRule(f"M{number}.e", layer, 0.39, 1.0, 0.24),
                   SpacingRule(f"M{number}.f", layer, 10.0, 10.0, 0.6))),
    SpacingRule("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
)


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class TieResult:
    worst: float  # um from the farthest N+ point to its nearest tie; inf beyond the search
    place: tuple  # um, centre of the N+ left uncovered just below the worst distance
    limit: float

    @property
    def passed(self):
        return self.worst <= self.limit


@dataclass(frozen=True)
class SpacingResult:
    rule: SpacingRule
    closest: float  # um, or inf where no line comes within twice the rule
    place: tuple

    @property
    def passed(self):
        return self.closest >= self.rule.space


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    result = kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


# LU.B

def n_plus_in_pwell(layout, cell):
    activ = region(layout, cell, ACTIV)
    n_plus = activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK)
    return n_plus - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)


def substrate_ties(layout, cell):
    """P+ Activ in PWell that carries at least one contact, so that it ties something."""
    p_plus = region(layout, cell, ACTIV) & region(layout, cell, PSD)
    in_pwell = p_plus - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    return in_pwell.interacting(region(layout, cell, CONT))


def disk(radius):
    # Vertices sit on the circle, so the polygon lies inside it and a covered point is truly within radius.
    return kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                        for k in range(CIRCLE_POINTS)])


def uncovered(targets, ties, radius):
    if radius <= 0:
        return targets - ties
    return targets - ties.minkowski_sum(disk(radius))


def tie_distance(layout, cell, limit=TIE_DISTANCE, resolution=RESOLUTION):
    targets = n_plus_in_pwell(layout, cell)
    if targets.is_empty():
        raise LayoutError("no N+ Activ outside an n-well: nothing to check")
    ties = substrate_ties(layout, cell)
    dbu = layout.dbu
    ceiling = round(2 * limit / dbu)

    # Binary search for the smallest radius around the ties that covers every N+ point.
    left = uncovered(targets, ties, ceiling)
    if ties.is_empty() or not left.is_empty():
        box = (left if not left.is_empty() else targets).bbox()
        return TieResult(math.inf, (box.center().x * dbu, box.center().y * dbu), limit)
    low, high = 0, ceiling
    left = uncovered(targets, ties, 0)
    while high - low > max(1, round(resolution / dbu)):
        mid = (low + high) // 2
        rest = uncovered(targets, ties, mid)
        if rest.is_empty():
            high = mid
        else:
            low, left = mid, rest
    center = left.bbox().center() if not left.is_empty() else targets.bbox().center()
    return TieResult(high * dbu, (center.x * dbu, center.y * dbu), limit)


# WIDE-LINE SPACING

def closest_spacing(layout, cell, rule):
    dbu = layout.dbu
    metal = region(layout, cell, rule.layer)

    # Opening by half the width keeps only the parts of a line that are strictly wider.
    half = round(rule.width / dbu) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return SpacingResult(rule, math.inf, ())
    window = round(2 * rule.space / dbu)
    pairs = metal.separation_check(wide, window, False, kdb.Metrics.Projection, None,
                                   round(rule.run / dbu) + 1, None)
    best, place = math.inf, ()
    for pair in pairs.each():
        distance = pair.distance()
        if 0 < distance < best:
            center = pair.bbox().center()
            best, place = distance, (center.x * dbu, center.y * dbu)
    return SpacingResult(rule, best * dbu if best < math.inf else math.inf, place)


def wide_spacing(layout, cell, rules=SPACING_RULES):
    if region(layout, cell, METAL1).is_empty():
        raise LayoutError("no Metal1: nothing to check")
    return [closest_spacing(layout, cell, rule) for rule in rules]


# REPORT

def where(place):
    return f" at ({place[0]:.3f}, {place[1]:.3f})" if place else ""


def tie_report(result):
    verdict = "pass" if result.passed else "FAIL"
    if math.isinf(result.worst):
        return (f"LU.b {verdict}: N+ Activ{where(result.place)} lies farther than {2 * result.limit:g} um "
                f"from every substrate tie, limit {result.limit:g} um")
    return (f"LU.b {verdict}: farthest N+ Activ{where(result.place)} lies {result.worst:.3f} um from a "
            f"substrate tie, limit {result.limit:g} um")


def spacing_report(result):
    verdict = "pass" if result.passed else "FAIL"
    rule = result.rule
    if math.isinf(result.closest):
        return f"{rule.name} {verdict}: no line within {2 * rule.space:g} um of a wide line, limit {rule.space:g} um"
    return (f"{rule.name} {verdict}: closest line {result.closest:.3f} um beside a wide line{where(result.place)}, "
            f"limit {rule.space:g} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsar.rules")
    parser.add_argument("check", choices=["lu_b", "spacing"])
    parser.add_argument("layout")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = load(arguments.layout, arguments.cell)
        if arguments.check == "lu_b":
            results = [tie_distance(layout, cell)]
            lines = [tie_report(results[0])]
        else:
            results = wide_spacing(layout, cell)
            lines = [spacing_report(result) for result in results]
    except LayoutError as error:
        print(f"{arguments.check} ERROR: {error}")
        return 2
    print("\n".join(lines))
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
