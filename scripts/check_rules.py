#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of a GDS cell.

An N+ area is Activ 1/0 outside pSD 14/0 and nSD.block 7/21, outside NWell
31/0 and PWell.block 46/21, less GatPoly 5/0: the kit's nact_fet without the
channels, that is NMOS source and drain and n+ active in the substrate. The
kit takes all active outside pSD as n+, so nSD 7/0 is not needed. A
substrate tie is Activ 1/0 under pSD 14/0, outside NWell 31/0 and
PWell.block 46/21: the kit's ptap.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

# layers: (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_LIMIT = 20.0  # um, largest distance of an N+ point from a tie

# metal, layer, rules as (name, wider than um, run above um, space um)
WIDE_METAL_RULES = [
    ("Metal1", (8, 0), [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)]),
    ("Metal2", (10, 0), [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.60)]),
    ("Metal3", (30, 0), [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.60)]),
    ("Metal4", (50, 0), [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.60)]),
    ("Metal5", (67, 0), [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.60)]),
    ("TopMetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]

LISTED_PLACES = 20  # most violations printed per rule


class RuleError(Exception):
    pass


def read_layout(path, cell_name=None):
    """Read a GDS file and return the layout and the cell to check."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read: {error}") from error
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def flat_region(layout, cell, layer):
    """All shapes of one layer in the cell and below it, flat and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def n_plus_and_ties(layout, cell):
    """N+ areas and substrate ties of the cell, as the kit derives them."""
    activ = flat_region(layout, cell, ACTIV)
    wells = flat_region(layout, cell, NWELL) + flat_region(layout, cell, PWELL_BLOCK)
    p_plus = flat_region(layout, cell, PSD)
    n_plus = activ - p_plus - flat_region(layout, cell, NSD_BLOCK) - wells
    n_plus -= flat_region(layout, cell, GATPOLY)
    ties = (activ & p_plus) - wells
    return n_plus, ties


def circle(radius, corners=None):
    """Offsets of a polygon inscribed in a circle, from angle 0 counter-clockwise.

    By default the polygon lies within 1 dbu of the circle; corners is a
    multiple of 4, so that the axes hold corners.
    """
    if corners is None:
        corners = max(8, math.ceil(math.pi / math.acos(1 - 1 / radius)))
    corners += -corners % 4
    return [(round(radius * math.cos(2 * math.pi * k / corners)),
             round(radius * math.sin(2 * math.pi * k / corners))) for k in range(corners)]


def reach(ties, radius, corners=None):
    """Points within radius (dbu) of the ties: their Minkowski sum with a disk."""
    offsets = circle(radius, corners)
    quarter = len(offsets) // 4
    disk = db.Polygon([db.Point(x, y) for x, y in offsets])
    result = db.Region()
    for piece in ties.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            result.insert(piece.minkowski_sum(disk, False))
            continue
        # a box grows by a quarter of the disk at each corner
        box = piece.bbox()
        points = []
        for turn, (x, y) in enumerate(((box.right, box.top), (box.left, box.top),
                                       (box.left, box.bottom), (box.right, box.bottom))):
            for dx, dy in (offsets + offsets[:1])[turn * quarter:(turn + 1) * quarter + 1]:
                points.append(db.Point(x + dx, y + dy))
        result.insert(db.Polygon(points))
    return result


def beyond(areas, ties, radius):
    """Parts of areas farther than radius (dbu) from every tie."""
    if radius < 1:
        return areas - ties
    rest = areas
    # cover with a coarse disk first, then with the fine one what is left
    for corners in (16, None):
        near = ties & rest.sized(radius + 1)
        if near.is_empty():
            break
        rest = rest - reach(near, radius, corners)
        if rest.is_empty():
            break
    return rest


def lu_b_worst(n_plus, ties, limit, tolerance=2):
    """Largest distance (dbu) from a point of n_plus to the nearest tie, and where.

    The points within r of the ties are their Minkowski sum with a disk of
    radius r; r is bisected until the N+ areas just fit inside, which gives
    the Euclidean distance from the farthest point of any N+ area, inside it
    or on its edge, to its nearest tie, to within tolerance plus 1 dbu.
    Returns (distance, farthest part, parts farther than limit), or None
    without N+ areas; the distance is math.inf without ties.
    """
    if n_plus.is_empty():
        return None
    if ties.is_empty():
        return math.inf, n_plus, n_plus
    over_limit = beyond(n_plus, ties, limit)
    if over_limit.is_empty():
        low, high, candidates = 0, limit, n_plus
    else:
        # upper bound: the farthest bounding-box corner from one tie point
        anchor = next(ties.each()).point_hull(0)
        box = n_plus.bbox()
        corners = (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom))
        low, high = limit, math.ceil(max(anchor.distance(corner) for corner in corners)) + 2
        candidates = over_limit
    while high - low > tolerance:
        middle = (low + high) // 2
        rest = beyond(candidates, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, candidates = middle, rest
    return high, next(candidates.each()), over_limit


def line_key(edge):
    """Line of an edge as integers, and the edge's interval along it."""
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(abs(dx), abs(dy))
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    offset = dx * edge.p1.y - dy * edge.p1.x
    first = dx * edge.p1.x + dy * edge.p1.y
    second = dx * edge.p2.x + dy * edge.p2.y
    return (dx, dy, offset), (min(first, second), max(first, second)), (first, second)


def index_edges(edges):
    """Intervals covered by the edges, merged, by the line they lie on."""
    lines = {}
    for edge in edges.each():
        if edge.is_degenerate():
            continue
        key, interval, _ = line_key(edge)
        lines.setdefault(key, []).append(interval)
    for key, intervals in lines.items():
        intervals.sort()
        merged = [list(intervals[0])]
        for start, stop in intervals[1:]:
            if start <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], stop)
            else:
                merged.append([start, stop])
        lines[key] = merged
    return lines


def wide_parts(edge, lines):
    """Parts of edge (as float point pairs) that lie on an indexed edge."""
    if edge.is_degenerate():
        return []
    key, (low, high), (first, second) = line_key(edge)
    parts = []
    for start, stop in lines.get(key, []):
        start, stop = max(start, low), min(stop, high)
        if stop <= start:
            continue
        ends = []
        for t in (start, stop):
            fraction = (t - first) / (second - first)
            ends.append((edge.p1.x + fraction * edge.dx(), edge.p1.y + fraction * edge.dy()))
        parts.append(tuple(ends))
    return parts


def facing(part, other):
    """Run, space and middle point of a segment part where it faces the edge other."""
    (ax, ay), (bx, by) = part
    ox, oy = other.p1.x, other.p1.y
    length = other.length()
    ux, uy = other.dx() / length, other.dy() / length
    along_a = (ax - ox) * ux + (ay - oy) * uy
    along_b = (bx - ox) * ux + (by - oy) * uy
    if along_a == along_b:
        return 0.0, math.inf, None
    # clip the part to where it projects onto the other edge
    at_start = -along_a / (along_b - along_a)
    at_end = (length - along_a) / (along_b - along_a)
    low, high = max(0.0, min(at_start, at_end)), min(1.0, max(at_start, at_end))
    if high <= low:
        return 0.0, math.inf, None
    clipped = [(ax + s * (bx - ax), ay + s * (by - ay)) for s in (low, high)]
    run = (high - low) * abs(along_b - along_a)
    space = min(abs((x - ox) * uy - (y - oy) * ux) for x, y in clipped)
    # middle of the space: halfway from the part's centre to the other edge
    mx = (clipped[0][0] + clipped[1][0]) / 2
    my = (clipped[0][1] + clipped[1][1]) / 2
    across = (mx - ox) * uy - (my - oy) * ux
    return run, space, (mx - across * uy / 2, my + across * ux / 2)


def wide_spaces(metal, wider, run_above, space, dbu):
    """Spaces beside the wide parts of a metal, as (space, run, x, y) in um, narrowest first.

    Every space under twice the rule's space, the two parts of one polygon
    included, is measured edge against edge. Where either edge lies on the
    wide part of a line (the metal opened by half of wider) along a parallel
    run above run_above, the space is listed, whichever of the two lines is
    narrow or wide.
    """
    half = round(wider / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    lines = index_edges(wide.edges())
    window = round(2 * space / dbu)
    pairs = metal.space_check(window, False, db.Region.Projection, None, None, None, True)
    least_run = run_above / dbu
    found = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in wide_parts(edge, lines):
                run, gap, middle = facing(part, other)
                if middle is not None and run > least_run + 1e-6:
                    found.append((gap * dbu, run * dbu, middle[0] * dbu, middle[1] * dbu))
    found.sort()
    return found


def microns(value):
    return f"{value:.3f}"


def where(x, y):
    return f"({microns(x)}, {microns(y)}) um"


def check_lu_b(layout, cell):
    """Print LU.b and return True when it holds."""
    n_plus, ties = n_plus_and_ties(layout, cell)
    print(f"LU.b: {n_plus.count()} N+ areas outside NWell, {ties.count()} substrate ties")
    result = lu_b_worst(n_plus, ties, round(LU_B_LIMIT / layout.dbu))
    if result is None:
        print("LU.b: no N+ area, nothing to hold")
        return True
    distance, farthest, over_limit = result
    centre = farthest.bbox().center()
    place = where(centre.x * layout.dbu, centre.y * layout.dbu)
    if distance == math.inf:
        print(f"LU.b: no substrate tie for the N+ areas, one at {place}: fail")
        return False
    worst = distance * layout.dbu
    passed = over_limit.is_empty()
    print(f"LU.b: worst distance {microns(worst)} um at {place}, limit {LU_B_LIMIT:g} um: "
          f"{'pass' if passed else 'fail'}")
    for piece in list(over_limit.each())[:LISTED_PLACES]:
        box = piece.bbox()
        box = box.to_dtype(layout.dbu)
        print(f"LU.b: N+ farther than {LU_B_LIMIT:g} um from a tie over "
              f"{where(box.left, box.bottom)} to {where(box.right, box.top)}")
    if over_limit.count() > LISTED_PLACES:
        print(f"LU.b: and {over_limit.count() - LISTED_PLACES} more")
    return passed


def check_wide_metal(layout, cell):
    """Print the wide-metal spaces and return True when all hold."""
    passed = True
    for metal_name, layer, rules in WIDE_METAL_RULES:
        metal = flat_region(layout, cell, layer)
        print(f"{metal_name}: {metal.count()} polygons")
        if metal.is_empty():
            continue
        for name, wider, run_above, space in rules:
            found = wide_spaces(metal, wider, run_above, space, layout.dbu)
            rule = f"{name} (wider than {wider:g} um, run above {run_above:g} um, space {space:g} um)"
            if not found:
                print(f"{metal_name} {rule}: no space under {2 * space:g} um beside a wide line")
                continue
            failures = sorted({(round(gap, 4), round(run, 4), round(x, 3), round(y, 3))
                               for gap, run, x, y in found if gap < space - layout.dbu / 2})
            gap, run, x, y = found[0]
            print(f"{metal_name} {rule}: narrowest {microns(gap)} um at {where(x, y)}, "
                  f"run {microns(run)} um: {'fail' if failures else 'pass'}")
            for gap, run, x, y in failures[:LISTED_PLACES]:
                print(f"{metal_name} {name}: space {microns(gap)} um over a run of {microns(run)} um "
                      f"at {where(x, y)}")
            if len(failures) > LISTED_PLACES:
                print(f"{metal_name} {name}: and {len(failures) - LISTED_PLACES} more")
            passed = passed and not failures
    return passed


def check(path, cell_name=None):
    """Check both rules on a GDS cell, print the findings, return True on pass."""
    print(f"reading {path}")
    layout, cell = read_layout(path, cell_name)
    print(f"checking cell {cell.name}, database unit {layout.dbu:g} um")
    layers = [ACTIV] + [layer for _, layer, _ in WIDE_METAL_RULES]
    if all(flat_region(layout, cell, layer).is_empty() for layer in layers):
        raise RuleError(f"cell {cell.name} has no active and no metal")
    lu_b = check_lu_b(layout, cell)
    wide_metal = check_wide_metal(layout, cell)
    return lu_b and wide_metal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args(argv)
    try:
        passed = check(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        passed = False
    print("RULES PASS" if passed else "RULES FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
