"""LU.b and the wide-line space rules of IHP SG13G2, measured on a GDS by our own script."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

REQUIRED_LAYERS = {ACTIV: "Activ", METAL1: "Metal1"}

TIE_LIMIT = 20.0

# rule, layer, wider than, run above, space at least (um)
WIDE_SPACE_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
]
for number, layer in [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)]:
    WIDE_SPACE_RULES += [(f"M{number}.e", layer, 0.39, 1.0, 0.24), (f"M{number}.f", layer, 10.0, 10.0, 0.6)]
WIDE_SPACE_RULES.append(("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))

# Neighbours are looked for out to twice the required space. A wide line
# with nothing that close counts no facing run and prints no space.
SEARCH_FACTOR = 2

# The tie distance is searched on a grid finer than the database unit by
# this factor, with the disk drawn as a polygon of this many sides around the
# circle. The figure is then the Euclidean distance rounded to the database
# unit (off by under 0.3 dbu up to 100 um).
FINE = 8
SIDES = 1024
CIRCLE = [(math.cos(2 * math.pi * k / SIDES), math.sin(2 * math.pi * k / SIDES)) for k in range(SIDES + 1)]


class RulesError(ValueError):
    """The layout cannot be checked."""


# reading

def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: cannot read ({error})") from None

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise RulesError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise RulesError(f"{path}: no top cell")
    if len(tops) > 1:
        raise RulesError(f"{path}: several top cells ({', '.join(c.name for c in tops)}), name one")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def um(layout, units):
    return units * layout.dbu


def dbu(layout, micrometres):
    return round(micrometres / layout.dbu)


# LU.b

def grown(pieces, radius):
    """Union of convex pieces each grown by a disk of the given radius."""
    outer = radius / math.cos(math.pi / SIDES)
    disk = [(round(outer * x), round(outer * y)) for x, y in CIRCLE]
    quarter = SIDES // 4
    region = db.Region()
    for piece in pieces:
        if not piece.is_box():
            region.insert(piece.minkowski_sum(db.Polygon([db.Point(*point) for point in disk[:-1]]), False))
            continue
        box = piece.bbox()
        corners = [(box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom)]
        region.insert(db.Polygon([
            db.Point(x + dx, y + dy)
            for turn, (x, y) in enumerate(corners)
            for dx, dy in disk[turn * quarter:(turn + 1) * quarter + 1]
        ]))
    return region


def tie_distance(nplus, ties):
    """Largest distance from any point of nplus to the nearest tie, and a point that far (dbu)."""
    fine = db.ICplxTrans(FINE)
    nplus = nplus.transformed(fine)
    ties = ties.transformed(fine)
    pieces = list(ties.decompose_convex_to_region().each())

    # N+ and ties never overlap, so radius 0 leaves N+ uncovered
    extent = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle

    farthest = next((nplus - grown(pieces, low)).each()).bbox().center()
    return round(high / FINE), db.Point(round(farthest.x / FINE), round(farthest.y / FINE))


def latchup(layout, cell, path):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    # the kit's PWell is all that lies outside NWell and PWell:block
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)

    # N+ is Activ without pSD, as the kit derives it, so nSD (7/0) is not
    # read. nSD:block takes Activ out of N+.
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    lines = [("lu_b_nplus_areas", nplus.count()), ("lu_b_ties", ties.count())]
    if nplus.is_empty():
        return lines + [("lu_b_limit_um", TIE_LIMIT)], []
    if ties.is_empty():
        raise RulesError(f"{path}: N+ outside NWell in {cell.name} but no substrate tie (Activ 1/0 under pSD 14/0)")

    distance, farthest = tie_distance(nplus, ties)
    lines += [("lu_b_distance_um", um(layout, distance)), ("lu_b_limit_um", TIE_LIMIT)]
    if distance <= dbu(layout, TIE_LIMIT):
        return lines, []
    return lines, [
        f"LU.b violated: N+ lies {um(layout, distance):.3f} um from the nearest substrate tie, "
        f"over {TIE_LIMIT:.3f} um (at {um(layout, farthest.x):.3f}, {um(layout, farthest.y):.3f})"
    ]


# wide-line space

def wide_space(metal, width, run, search):
    """Wide polygons, and edge pairs facing them closer than search over a run above run (dbu)."""
    # sizing down and back up by half the width keeps what is wider than
    # the width, so a line exactly that wide drops out
    half = width // 2
    wide = metal.sized(-half).sized(half)

    # A run is the overlap of two facing edges (projection metrics), as the
    # kit measures it, so a jog on either side starts a new run. Shielding is
    # off because the wide part's own edges would shield the metal edges they
    # lie on, hiding two wide lines that face each other.
    pairs = metal.separation_check(wide, search, False, db.Metrics.Projection, None, run + 1, None, False)
    return wide.count(), list(pairs.each())


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def wide_spaces(layout, cell):
    lines, failures = [], []
    for rule, layer, width, run, required in WIDE_SPACE_RULES:
        name = rule.lower().replace(".", "_")
        metal = shapes(layout, cell, layer)
        count, pairs = wide_space(metal, dbu(layout, width), dbu(layout, run), dbu(layout, SEARCH_FACTOR * required))

        # each pair of wide lines is found from both sides
        runs = {frozenset([edge_key(pair.first), edge_key(pair.second)]) for pair in pairs}
        lines += [(f"{name}_wide_lines", count), (f"{name}_facing_runs", len(runs))]
        if pairs:
            closest = min(pairs, key=lambda pair: pair.distance())
            space = um(layout, closest.distance())
            lines.append((f"{name}_space_um", space))
            if closest.distance() < dbu(layout, required):
                centre = closest.bbox().center()
                failures.append(
                    f"{rule} violated: space {space:.3f} um beside a line wider than {width} um, "
                    f"under {required:.3f} um (near {um(layout, centre.x):.3f}, {um(layout, centre.y):.3f})"
                )
        lines.append((f"{name}_required_um", required))
    return lines, failures


def check(path, top_name=None):
    layout, cell = load(path, top_name)
    for layer, label in REQUIRED_LAYERS.items():
        if shapes(layout, cell, layer).is_empty():
            raise RulesError(f"{path}: no {label} ({layer[0]}/{layer[1]}) in {cell.name}")

    latchup_lines, latchup_failures = latchup(layout, cell, path)
    space_lines, space_failures = wide_spaces(layout, cell)
    return latchup_lines + space_lines, latchup_failures + space_failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m feltap.rules", description="Measure LU.b and the wide-line space rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (default: the single top cell)")
    options = parser.parse_args(argv)
    try:
        lines, failures = check(options.gds, options.top)
    except RulesError as error:
        print(f"feltap.rules: error: {error}", file=sys.stderr)
        return 2

    for name, number in lines:
        print(f"{name} = {number}" if isinstance(number, int) else f"{name} = {number:.3f}")
    for failure in failures:
        print(f"feltap.rules: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
