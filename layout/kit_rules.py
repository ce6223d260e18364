#!/usr/bin/env python3
"""Count LU.b and wide-metal spacing violations in an IHP SG13G2 GDS."""

import math
import sys
from dataclasses import dataclass

import klayout.db as db

# IHP SG13G2 layers (layer, datatype)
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

LU_B_REACH = 20.0

# The tie reach is a Minkowski sum with a polygon inscribed in the circle,
# so a diagonal distance within 0.03 um of the limit may be flagged.
CIRCLE_POINTS = 64


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layers: tuple
    width: float
    run: float
    space: float


SPACE_RULES = (
    SpaceRule("metal1_wide_space", (METAL1,), 0.3, 1.0, 0.22),
    SpaceRule("metal2_wide_space", (METAL2,), 0.39, 1.0, 0.24),
    SpaceRule("metal3_wide_space", (METAL3,), 0.39, 1.0, 0.24),
    SpaceRule("metal4_wide_space", (METAL4,), 0.39, 1.0, 0.24),
    SpaceRule("metal5_wide_space", (METAL5,), 0.39, 1.0, 0.24),
    SpaceRule("metal_10um_space", (METAL1, METAL2, METAL3, METAL4, METAL5), 10.0, 10.0, 0.6),
    SpaceRule("topmetal2_wide_space", (TOPMETAL2,), 5.0, 50.0, 5.0),
)


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise LayoutError(f"cannot read {path}: {error}") from error

    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.each_top_cell())
        if not tops:
            raise LayoutError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(layout.cell(index).name for index in tops[:8])
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}), name one")
        top = layout.cell(tops[0])

    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


# LU.b
def count_lu_b(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    no_pwell = nwell + region(layout, top, PWELL_BLOCK)

    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) - no_pwell
    if nplus.is_empty():
        return 0

    ties = ((activ & psd) - no_pwell).covering(region(layout, top, CONT))
    if ties.is_empty():
        return nplus.count()

    reach = ties.minkowski_sum(circle(to_dbu(layout, LU_B_REACH)))
    reach.merge()
    outside = nplus - reach
    return nplus.interacting(outside).count()


# Wide-metal spacing
def edge_key(edge):
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    divisor = math.gcd(dx, dy) or 1
    dx //= divisor
    dy //= divisor
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def source_edges(edges):
    lookup = {}
    for edge in edges.each():
        lookup.setdefault(edge_key(edge), []).append(edge)
    return lookup


def find_source(lookup, part):
    # Checks return clipped edges, so name each by the layout edge it lies on
    middle = db.Point((part.p1.x + part.p2.x) // 2, (part.p1.y + part.p2.y) // 2)
    for edge in lookup.get(edge_key(part), ()):
        if edge.contains(middle):
            return (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
    return (part.p1.x, part.p1.y, part.p2.x, part.p2.y)


def wide_space_pairs(layout, metal, rule):
    half = to_dbu(layout, rule.width / 2)
    space = to_dbu(layout, rule.space)
    run = to_dbu(layout, rule.run) + 1

    # Opening by half the width keeps exactly the parts wider than the limit
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return set()

    metal_edges = metal.edges()
    wide_edges = metal_edges & wide
    pairs = wide_edges.separation_check(
        metal_edges, space, metrics=db.Metrics.Projection, min_projection=run
    )

    # A gap between two wide lines is found from both sides
    lookup = source_edges(metal_edges)
    found = set()
    for pair in pairs.each():
        first = find_source(lookup, pair.first)
        second = find_source(lookup, pair.second)
        found.add(tuple(sorted((first, second))))
    return found


def count_wide_space(layout, top, rule):
    total = 0
    for layer in rule.layers:
        metal = region(layout, top, layer)
        if not metal.is_empty():
            total += len(wide_space_pairs(layout, metal, rule))
    return total


# Report
def measure(path, top_name=None):
    layout, top = load(path, top_name)
    counts = {"lu_b": count_lu_b(layout, top)}
    for rule in SPACE_RULES:
        counts[rule.name] = count_wide_space(layout, top, rule)
    return counts


def main(argv):
    if len(argv) not in (2, 3):
        print(f"usage: {argv[0]} FILE.gds [TOPCELL]", file=sys.stderr)
        return 2

    try:
        counts = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    for name, count in counts.items():
        print(f"{name} = {count}")
    total = sum(counts.values())
    print(f"total = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
