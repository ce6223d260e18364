"""Draws runsar_cdac with IHP's cap_cmim PCell into build/layout/runsar_cdac.gds."""

import os

import pya

# Placement rule, per side: the 256 units fill a 16 x 16 grid. Grid cells come in
# pairs that are point images about the side's centre, and the pairs are taken in
# the order of a 16 x 16 Bayer dither matrix, the MSB first. Every bit from 7 to 1
# is therefore a set of such pairs with its centroid exactly on the centre, and
# the last pair holds bit 0 and the dummy BOTxD beside the centre. One ring of
# dummy units on VSS surrounds the grid, and the N side is the mirror image of the
# P side about x = 0.

CELL = "runsar_cdac"
OUTPUT = os.path.join("build", "layout", CELL + ".gds")

SIZE = 16
PITCH = 4.0            # unit pitch in x and y
BITS = ((7, 64), (6, 32), (5, 16), (4, 8), (3, 4), (2, 2), (1, 1))   # bit, pairs
NETS = ["D", 0, 1, 2, 3, 4, 5, 6, 7]   # interface order: net k sits at x = 4 + 8k
SLOT = 0.42            # Metal3 track pitch under a column
PLATE = 1.35           # Metal5 plate half-width of the PCell
INWARD = 0.63          # dummy band's TopMetal1 toward the array, just over the PCell's own
SHEET = 1.72           # top plate's reach past the outer units' centres (TM1.b to the band)
BUS_Y = [0.9 + 0.6 * k for k in range(len(NETS))]
BASE = 7.8             # centre of the bottom dummy row
VIA_Y = -1.05          # unit's Via4, in the plate's border below the MIM

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)

LAYERS = {name: layout.layer(number, 0) for name, number in (
    ("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49),
    ("Metal4", 50), ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126),
    ("TopVia2", 133), ("TopMetal2", 134))}
TEXT = {name: layout.layer(number, 25) for name, number in (("Metal3", 30), ("Metal5", 67), ("TopMetal1", 126))}


# every shape is given in P-side coordinates and drawn at x * mirror
mirror = 1


def box(layer, x1, y1, x2, y2):
    x1, x2 = mirror * x1, mirror * x2
    top.shapes(LAYERS[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, name, x, y):
    top.shapes(TEXT[layer]).insert(pya.DText(name, pya.DTrans(mirror * x, y)))


variants = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    return variants[key]


def place(cell, x, y, half):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(mirror * x - half, y - half)))


def unit(x, y):
    place(pcell("cmim", w="1.5u", l="1.5u"), x, y, 0.75)


# arrangement

def bayer(size):
    matrix = [[0]]
    while len(matrix) < size:
        half = len(matrix)
        matrix = [[4 * matrix[row % half][column % half] + ((0, 2), (3, 1))[row // half][column // half]
                   for column in range(2 * half)] for row in range(2 * half)]
    return matrix


def arrangement():
    """{(column, row): net} with column 0 next to the axis and row 0 at the bottom."""
    # The dither matrix is offset so that the units on the grid's edge fall to the
    # bits nearly in proportion to their size, because an edge unit sees less of
    # the top plate's sheet beside it than an inner one.
    dither = bayer(SIZE)
    rank = lambda column, row: dither[(row + 7) % SIZE][(column + 8) % SIZE]
    pairs = []
    for column in range(SIZE):
        for row in range(SIZE):
            image = (SIZE - 1 - column, SIZE - 1 - row)
            if (column, row) < image:
                pairs.append((min(rank(column, row), rank(*image)), (column, row), image))
    pairs.sort()
    grid = {}
    order = iter(pairs)
    for bit, count in BITS:
        for _ in range(count):
            _, cell, image = next(order)
            grid[cell] = grid[image] = bit
    _, cell, image = next(order)
    grid[cell], grid[image] = 0, "D"
    return grid


GRID = arrangement()


def centre(column, row):
    """Centre of a grid cell on the P side; -1 and SIZE are the dummy ring."""
    return -(2.0 + PITCH * (column + 1)), BASE + PITCH * (row + 1)


# cuts

def via(name, x, y, *landings):
    """A 0.19 um cut, with square landings where no wire of the same metal passes."""
    square(name, x, y, 0.095)
    for layer in landings:
        square(layer, x, y, 0.2)


def draw_side(side):
    # units, Via4 and their own Metal4 stub, the same for every unit
    columns = {column: sorted({GRID[column, row] for row in range(SIZE)}, key=NETS.index) for column in range(SIZE)}
    slots = {column: {net: SLOT * (k - (len(nets) - 1) / 2) for k, net in enumerate(nets)}
             for column, nets in columns.items()}
    reach = SLOT * 2 + 0.145
    tops = {}
    for (column, row), net in GRID.items():
        x, y = centre(column, row)
        unit(x, y)
        stub = y + VIA_Y
        via("Via4", x, stub)
        box("Metal4", x - reach, stub - 0.15, x + reach, stub + 0.15)
        track = x + slots[column][net]
        via("Via3", track, stub)
        key = (column, net)
        tops[key] = max(tops.get(key, stub), stub)

    # column tracks down to their bus
    drops = {net: [] for net in NETS}
    for (column, net), highest in tops.items():
        x = centre(column, 0)[0] + slots[column][net]
        bus = BUS_Y[NETS.index(net)]
        box("Metal3", x - 0.1, bus - 0.145, x + 0.1, highest + 0.145)
        via("Via3", x, bus)
        drops[net].append(x)

    # buses and the interface straps
    for k, net in enumerate(NETS):
        x = -(4.0 + 8.0 * k)
        bus = BUS_Y[k]
        box("Metal3", x - 0.15, 0.0, x + 0.15, bus + 0.145)
        via("Via3", x, bus)
        span = drops[net] + [x]
        box("Metal4", min(span) - 0.15, bus - 0.15, max(span) + 0.15, bus + 0.15)
        label("Metal3", f"BOT{side}{net}", x, 0.2)

    # dummy ring on VSS: plates and top plates joined in bands, TopVia1 in every gap
    ring = [(column, row) for column in range(-1, SIZE + 1) for row in range(-1, SIZE + 1)
            if column in (-1, SIZE) or row in (-1, SIZE)]
    for column, row in ring:
        x, y = centre(column, row)
        unit(x, y)
    for fixed, along, inward in ((-1, "row", 1), (SIZE, "row", -1), (-1, "column", -1), (SIZE, "column", 1)):
        # The top-plate band leans outward, so the sheet can reach further past the outer units.
        near, far = INWARD, 1.64 - INWARD
        if along == "row":
            (x1, y), (x2, _) = centre(-1, fixed), centre(SIZE, fixed)
            box("Metal5", x1 + PLATE, y - PLATE, x2 - PLATE, y + PLATE)
            box("TopMetal1", x1 + far, y + inward * near, x2 - far, y - inward * far)
            gaps = [(centre(column, fixed)[0] - PITCH / 2, y - inward * 0.2) for column in range(-1, SIZE)]
        else:
            (x, y1), (_, y2) = centre(fixed, -1), centre(fixed, SIZE)
            box("Metal5", x - PLATE, y1 - PLATE, x + PLATE, y2 + PLATE)
            box("TopMetal1", x + inward * near, y1 - far, x - inward * far, y2 + far)
            gaps = [(x - inward * 0.2, centre(fixed, row)[1] + PITCH / 2) for row in range(-1, SIZE)]
        for x, y in gaps:
            square("TopVia1", x, y, 0.21)

    # Metal4 grid on VSS over every gap between plates, so that the column tracks
    # never see the top plate. Each unit's stub sits in a hole of the grid.
    (inner, bottom), (outer, ceiling) = centre(-1, -1), centre(SIZE, SIZE)
    for row in range(-1, SIZE):
        y = centre(0, row)[1] + PITCH / 2
        box("Metal4", inner + 0.3, y - 0.9, outer - 0.3, y + 0.55)
        for x in (inner, outer):
            via("Via4", x, y)
    for column in range(-1, SIZE):
        x = centre(column, 0)[0] - PITCH / 2
        box("Metal4", x - 0.75, bottom + PITCH / 2 - 0.9, x + 0.75, ceiling - PITCH / 2 + 0.55)

    # substrate ties under the bottom corners, stacked up to the ring's Metal5
    for column in (-1, SIZE):
        x, y = centre(column, -1)
        y += VIA_Y
        place(pcell("ptap1", w="1u", l="1u"), x, y, 0.5)
        via("Via1", x, y, "Metal2")
        via("Via2", x, y, "Metal3")
        via("Via3", x, y, "Metal4")
        via("Via4", x, y)
    x, y = centre(SIZE, -1)
    label("Metal5", "VSS", x, y)

    # top plate: one TopMetal1 sheet over the units, out over the ring on TopMetal2
    (x1, y1), (x2, y2) = centre(0, 0), centre(SIZE - 1, SIZE - 1)
    box("TopMetal1", x1 + SHEET, y1 - SHEET, x2 - SHEET, y2 + SHEET)
    x = x1
    pad = centre(0, SIZE)[1] + (1.64 - INWARD) + 1.64 + 1.0
    square("TopVia2", x, y2, 0.45)
    square("TopVia2", x, pad, 0.45)
    box("TopMetal2", x - 1.0, y2 - 1.0, x + 1.0, pad + 1.0)
    square("TopMetal1", x, pad, 1.0)
    label("TopMetal1", f"TOP{side}", x, pad)


for mirror, side in ((1, "P"), (-1, "N")):
    draw_side(side)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
