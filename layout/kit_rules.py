import argparse
import math
import os
import sys
from typing import NamedTuple

import klayout.db as db

# layer numbers from the kit's layer properties (sg13g2.lyp)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_DISTANCE = 20.0
LATCHUP_RESOLUTION = 0.005

# a disk drawn as a polygon inscribed in the circle, so a distance found is never too short
DISK_POINTS = 256


# a line wider than width beside a neighbour over a run longer than run needs at least space, all in um
class SpacingRule(NamedTuple):
    name: str
    layer: str
    width: float
    run: float
    space: float


def spacing_rules():
    rules = [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22), SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
    for level in range(2, 6):
        rules.append(SpacingRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24))
        rules.append(SpacingRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6))
    rules.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
    return rules


SPACING_RULES = spacing_rules()

# neighbours are looked for out to this many times the rule's space
SEARCH_FACTOR = 4


class RuleError(Exception):
    pass


class Result(NamedTuple):
    rule: str
    value: float
    limit: float
    bound: str

    @property
    def met(self):
        if self.value is None:
            return True
        if self.bound == "max":
            return self.value <= self.limit
        return self.value >= self.limit


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# latch-up: LU.b

def disk(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
                       for k in range(DISK_POINTS)])


def covered(targets, sources, radius):
    """True when every point of targets lies within radius (in database units) of sources."""
    return (targets - sources.minkowski_sum(disk(radius))).is_empty()


def farthest_distance(targets, sources, resolution):
    """Largest distance from a point of targets to the nearest point of sources, in database units,
    found by bisection to within resolution, and never below the true distance."""
    span = targets.bbox() + sources.bbox()
    low = 0
    high = math.ceil(math.hypot(span.width(), span.height()) / math.cos(math.pi / DISK_POINTS)) + 1
    while high - low > resolution:
        middle = (low + high) // 2
        if covered(targets, sources, middle):
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell):
    # an N+ area is Activ under neither pSD nor the nSD block, and a substrate tie is Activ under pSD,
    # both outside NWell
    activ = layer_region(layout, cell, ACTIV)
    psd = layer_region(layout, cell, PSD)
    nwell = layer_region(layout, cell, NWELL)
    n_plus = activ - psd - layer_region(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        raise RuleError("no N+ area outside a well, so LU.b has nothing to judge")
    if ties.is_empty():
        raise RuleError("no substrate tie (Activ under pSD outside NWell)")
    resolution = max(1, round(LATCHUP_RESOLUTION / layout.dbu))
    distance = farthest_distance(n_plus, ties, resolution) * layout.dbu
    return Result("LU.b", distance, LATCHUP_DISTANCE, "max")


# wide-metal spacing

def projection_run(edge, other):
    """Length of edge over which other runs beside it."""
    direction = db.DVector(edge.d()) * (1 / edge.length())
    start = db.DVector(other.p1 - edge.p1).sprod(direction)
    end = db.DVector(other.p2 - edge.p1).sprod(direction)
    return max(0.0, min(edge.length(), max(start, end)) - max(0.0, min(start, end)))


def wide_spaces(metal, rule, dbu):
    """Spaces (in database units) beside the parts of metal wider than the rule's width,
    over a parallel run longer than the rule's."""
    half_width = round(rule.width / 2 / dbu)
    run = round(rule.run / dbu)
    wide_boundary = (metal.sized(-half_width).sized(half_width) & metal).edges()
    if wide_boundary.is_empty():
        return []

    # a pair whose projection is no longer than the run can hold no qualifying wide part
    pairs = metal.space_check(round(SEARCH_FACTOR * rule.space / dbu), metrics=db.Region.Projection,
                              min_projection=run + 1)
    spaces = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for wide in (db.Edges([edge]) & wide_boundary).each():
                if projection_run(wide, other) > run:
                    spaces.append(db.EdgePair(wide, other).distance())
    return spaces


def spacing(layout, cell, rule):
    metal = layer_region(layout, cell, METALS[rule.layer])
    spaces = wide_spaces(metal, rule, layout.dbu)
    smallest = min(spaces) * layout.dbu if spaces else None
    return Result(rule.name, smallest, rule.space, "min")


def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError("no such file")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise RuleError(f"unreadable: {error}") from None
    if not layout.top_cells():
        raise RuleError("holds no cell")
    return layout


def format_result(cell_name, result):
    figure = "none" if result.value is None else f"{result.value:.3f} um"
    verdict = "met" if result.met else "BROKEN"
    return f"{cell_name:<16} {result.rule:<7} {figure:>11}  {result.bound} {result.limit:g} um  {verdict}"


def main(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 layout/kit_rules.py",
        description="LU.b and the wide-metal spacing rules of IHP SG13G2, measured on each top cell")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    options = parser.parse_args(arguments)

    errors = broken = 0
    for path in options.gds:
        print(path)
        try:
            layout = read_layout(path)
        except RuleError as error:
            print(f"kit_rules: {path}: {error}", file=sys.stderr)
            errors += 1
            continue

        for cell in layout.top_cells():
            results = []
            try:
                results.append(latchup(layout, cell))
            except RuleError as error:
                print(f"kit_rules: {path}: {cell.name}: {error}", file=sys.stderr)
                errors += 1
            results += [spacing(layout, cell, rule) for rule in SPACING_RULES]
            for result in results:
                print(format_result(cell.name, result))
                broken += not result.met

    if errors:
        return 2
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
