#!/usr/bin/env python3
"""Latch-up and wide-metal spacing figures"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

# GDS layer and datatype, as in the kit's sg13g2.lyp and layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b limit, equal to the kit's LU_b. The kit's deck flags only N+ shapes that lie wholly beyond it
# and takes any p+ outside NWell as a tie. Here every point of N+ is measured, and a tie needs a contact.
LUB_LIMIT_UM = 20.0


@dataclass(frozen=True)
class SpacingRule:
    layer: str
    kind: str
    space_um: float
    width_um: float
    run_um: float

    @property
    def name(self):
        return f"{self.layer.lower()}_{self.kind}_space"


# Wide-line spacing: minimum space beside a line wider than width_um over a run above run_um.
# The values match the kit's M1.e, M1.f, Mn.e and Mn.f. The kit runs TM2.bR only with its
# recommended rules and leaves out inductor areas (IND), while here it covers all of TopMetal2.
SPACING_RULES = [
    SpacingRule("Metal1", "wide", 0.22, 0.3, 1.0),
    SpacingRule("Metal1", "wide_long", 0.6, 10.0, 10.0),
]
for number in range(2, 6):
    SPACING_RULES += [
        SpacingRule(f"Metal{number}", "wide", 0.24, 0.39, 1.0),
        SpacingRule(f"Metal{number}", "wide_long", 0.6, 10.0, 10.0),
    ]
SPACING_RULES.append(SpacingRule("TopMetal2", "wide", 5.0, 5.0, 50.0))


class LayoutError(Exception):
    pass


def read_cell(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if not header:
        raise LayoutError(f"{path}: empty file")
    if header != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read: {error}") from None

    tops = [cell.name for cell in layout.top_cells()]
    if cell_name is None:
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}), name one with --cell")
        cell_name = tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell {cell_name} (top cells: {', '.join(tops) or 'none'})")
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell_name} has no shapes")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def format_value(value):
    if isinstance(value, int):
        return str(value)
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


# LU.b

def lub_regions(layout, cell):
    def layer(name):
        return flat_region(layout, cell, name)

    # The kit's deck takes N+ as Activ without pSD (or nSD.block), so nSD itself is not read.
    # Like the kit's pwell, the substrate excludes NWell and PWell.block.
    wells = layer("NWell") + layer("PWell.block")
    activ = layer("Activ")
    psd = layer("pSD")
    nplus = (activ - psd - layer("nSD.block") - wells).merged()
    pplus = (activ & psd) - wells

    # keep p+ areas with a contact under Metal1, as a ptap1 draws them
    contacts = layer("Cont") & layer("Metal1") & pplus
    ties = pplus.merged().interacting(contacts)
    return nplus, ties


COARSE_SIDES = 16


def fine_sides(radius):
    # keep the sagitta within half a database unit
    return COARSE_SIDES * max(1, math.ceil(math.pi / math.acos(1 - 0.5 / radius) / COARSE_SIDES))


def disk(radius, sides):
    # The polygon is inscribed, so a measured distance is never short of the true one. Its vertex
    # count is a multiple of 16 with a vertex on each axis, so axis-parallel distances are exact and
    # every fine disk contains the coarse one of the same radius.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / sides)), round(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)
    ])


def grown(ties, radius, sides):
    # Build the sum with the disk as the ties, a band along each edge and a disk on each vertex.
    # This is exact for any polygon and many times faster than a Minkowski sum with a fine disk.
    shape = disk(radius, sides)
    parts = ties.dup()
    for edge in ties.edges().each():
        scale = radius / edge.length()
        normal = db.Vector(round(-edge.dy() * scale), round(edge.dx() * scale))
        parts.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
        parts.insert(shape.moved(edge.p1.x, edge.p1.y))
    return parts


def uncovered(nplus, ties, radius, sides=None):
    if radius <= 0:
        return nplus - ties

    # clip the ties to the reach of the N+ parts
    near = ties & nplus.extents(radius)
    return nplus - grown(near, radius, sides or fine_sides(radius))


def bisect(rest, ties, low, high, sides):
    # Carry only the part left uncovered at the lower bound, because every larger radius covers
    # what a smaller one does. The work shrinks to the neighbourhood of the worst point.
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(rest, ties, middle, sides)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return low, high, rest


def farthest_point(nplus, ties, start):
    # bracket the distance by doubling, with a coarse disk
    low, high = 0, start
    rest = nplus - ties
    while True:
        left = uncovered(rest, ties, high, COARSE_SIDES)
        if left.is_empty():
            break
        low, high, rest = high, 2 * high, left

    # bisect with the coarse disk
    low, high, rest = bisect(rest, ties, low, high, COARSE_SIDES)

    # A coarse miss at low only proves the distance exceeds low cos(pi/16), so widen the bracket,
    # and restart from what a coarse disk small enough to fit inside the fine one leaves uncovered.
    shrink = math.cos(math.pi / COARSE_SIDES)
    low = math.floor(low * shrink)
    rest = uncovered(nplus, ties, math.floor(low * shrink) - 2, COARSE_SIDES)

    # bisect with the fine disk
    sides = fine_sides(high)
    low, high, rest = bisect(rest, ties, low, high, sides)
    worst = uncovered(rest, ties, low, sides)
    return high, next((worst if not worst.is_empty() else rest).each()).bbox().center()


def measure_lub(layout, cell):
    dbu = layout.dbu
    nplus, ties = lub_regions(layout, cell)
    figures = [("lub_nplus_areas", nplus.count()), ("lub_ties", ties.count())]
    if nplus.is_empty():
        print("rules: LU.b has nothing to measure, there is no N+ active outside NWell")
        return figures, False

    limit = round(LUB_LIMIT_UM / dbu)
    if ties.is_empty():
        print("rules: LU.b finds no substrate tie, so every N+ area is out of reach")
        figures += [("lub_worst_um", math.inf), ("lub_violations", nplus.count()), ("lub_worst_excess_um", math.inf)]
        return figures, True

    worst, where = farthest_point(nplus, ties, limit)
    violations = 0
    if worst > limit:
        violations = nplus.interacting(uncovered(nplus, ties, limit)).count()
    figures += [
        ("lub_worst_um", worst * dbu),
        ("lub_worst_x_um", where.x * dbu),
        ("lub_worst_y_um", where.y * dbu),
        ("lub_limit_um", LUB_LIMIT_UM),
        ("lub_violations", violations),
        ("lub_worst_excess_um", max(0, worst - limit) * dbu),
    ]
    return figures, violations > 0


# Wide-line spacing

def measure_spacing(metal, rule, dbu):
    space = round(rule.space_um / dbu)
    half_width = round(rule.width_um / 2 / dbu)
    run = round(rule.run_um / dbu)

    # keep the parts wider than the rule's width
    wide = metal.sized(-half_width).sized(half_width)

    # Turn shielding off because the wide parts lie on the metal itself, and the metal's own edges
    # would otherwise hide every gap between two wide lines (the kit's shielded sep misses them).
    # Pairs out to twice the space give the closest figure.
    pairs = metal.separation_check(
        wide, 2 * space, False, db.Metrics.Euclidian, None, run + 1, None, False)
    distances = [pair.distance() for pair in pairs.each()]

    # merge the markers of each gap
    violating = db.EdgePairs()
    for pair in pairs.each():
        if pair.distance() < space:
            violating.insert(pair)
    violations = violating.polygons().merged().count()

    figures = [
        (f"{rule.name}_violations", violations),
        (f"{rule.name}_worst_shortfall_um", (space - min(distances)) * dbu if violations else 0.0),
    ]
    if distances:
        figures.append((f"{rule.name}_min_um", min(distances) * dbu))
    return figures, violations > 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    # read and pick the cell
    try:
        layout, cell = read_cell(args.gds, args.cell)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        print("rules: FAIL")
        return 2
    print(f"rules: {args.gds}, cell {cell.name}, flattened")

    # measure LU.b
    figures, failed = measure_lub(layout, cell)

    # measure each spacing rule
    metals = {}
    for rule in SPACING_RULES:
        if rule.layer not in metals:
            metals[rule.layer] = flat_region(layout, cell, rule.layer)
        rule_figures, rule_failed = measure_spacing(metals[rule.layer], rule, layout.dbu)
        figures += rule_figures
        failed = failed or rule_failed

    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
