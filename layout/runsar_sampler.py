"""Draws runsar_sampler with IHP's PCells into build/layout/runsar_sampler.gds."""

import os

import pya

# Placement: the origin is the middle of the top edge, and each bottom plate
# crosses the cell on its Metal3 strap at x = -(4 + 8k) um (P) or +(4 + 8k) um
# (N). Its gate's NMOS sits in the upper row and its PMOS in the lower row,
# both with their plate strip under the strap, and the P half is the N half
# mirrored about x = 0. The top switches and clamps fill the gap at the axis.

# bottom plates outward from the axis: name, NMOS w, PMOS w
PLATES = [
    ("D", "0.15u", "0.15u"),
    ("0", "0.15u", "0.15u"),
    ("1", "0.15u", "0.15u"),
    ("2", "0.15u", "0.19u"),
    ("3", "0.15u", "0.38u"),
    ("4", "0.15u", "0.75u"),
    ("5", "0.25u", "1.5u"),
    ("6", "0.5u", "3u"),
    ("7", "1u", "6u"),
]

CELL = "runsar_sampler"
OUTPUT = os.path.join("build", "layout", CELL + ".gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
NWELL = layout.layer(31, 0)
M1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
M2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
M3 = layout.layer(30, 0)
TEXT = {M1: layout.layer(8, 25), M2: layout.layer(10, 25), M3: layout.layer(30, 25)}

NEAR = 0.45   # gate contact from the edge of a row


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, name, x, y):
    top.shapes(TEXT[layer]).insert(pya.DText(name, pya.DTrans(x, y)))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y):
    """Metal1 to Metal3 at one point; the Metal1 and Metal2 pieces are long enough for their minimum area."""
    via1(x, y)
    box(M1, x - 0.145, y - 0.2, x + 0.145, y + 0.2)
    box(M2, x - 0.3, y - 0.145, x + 0.3, y + 0.145)
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def track(y, x1, x2):
    box(M2, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def wire(x1, y1, x2, y2, half=0.08):
    box(M1, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


variants = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    return variants[key]


class Device:
    """One PCell transistor with its inner diffusion edge at x, on the side
    (-1 for P, +1 for N) that it faces away from the axis. A device that hangs
    down has its gate edge at the top; one that stands up, at the bottom."""

    def __init__(self, kind, w, l, inner, side, edge, up):
        cell = pcell(kind, w=w, l=l, ng="1")
        activ = pya.Region(cell.begin_shapes_rec(ACTIV)).bbox().to_dtype(layout.dbu)
        metal = pya.Region(cell.begin_shapes_rec(M1)).merged()
        poly = pya.Region(cell.begin_shapes_rec(POLY)).bbox().to_dtype(layout.dbu)
        height = activ.height()
        self.edge = edge
        self.far = edge + height if up else edge - height
        self.middle = (edge + self.far) / 2
        base = edge if up else edge - height
        mirror = pya.DTrans.M90 if side < 0 else pya.DTrans.R0
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(mirror, inner + side * activ.left, base - activ.bottom)))
        centres = sorted(p.bbox().to_dtype(layout.dbu).center().x for p in metal.each())
        self.inner, self.outer = (inner + side * (x - activ.left) for x in centres)
        self.gate_x = inner + side * (poly.center().x - activ.left)
        self.length = poly.width()

    def gate(self, y, via=True):
        """Poly from the gate edge to a contact at y, and a Via1 on it unless via is False."""
        half = max(self.length, 0.30) / 2
        box(POLY, self.gate_x - self.length / 2, self.edge, self.gate_x + self.length / 2, y)
        box(POLY, self.gate_x - half, y - 0.15, self.gate_x + half, y + 0.15)
        box(CONT, self.gate_x - 0.08, y - 0.08, self.gate_x + 0.08, y + 0.08)
        box(M1, self.gate_x - 0.15, y - 0.155, self.gate_x + 0.15, y + 0.155)
        if via:
            via1(self.gate_x, y)


def tie(kind, x1, y1, x2, y2):
    cell = pcell(kind, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x1, y1)))


# rows, top down
BOTTOM = -12.6
ptap_band = (-1.3, -0.3)
NMOS_EDGE = -2.3
gate_y = NMOS_EDGE + NEAR
input_y = -3.75
PMOS_EDGE = -10.2
trackb_y = PMOS_EDGE - NEAR
ntap_band = (-12.1, -11.1)
WELL_TOP = -3.89
WELL_INNER = 3.5
EDGE = 71.5
STRAP = 0.15   # half width of a bottom-plate strap

# substrate and well ties along the row
tie("ptap1", -EDGE + 0.3, ptap_band[0], EDGE - 0.3, ptap_band[1])
tie("ntap1", -EDGE + 0.3, ntap_band[0], EDGE - 0.3, ntap_band[1])
box(NWELL, -EDGE, ntap_band[0] - 0.24, EDGE, ntap_band[1] + 0.24)
for side in (-1, 1):
    box(NWELL, side * WELL_INNER, ntap_band[0] - 0.24, side * EDGE, WELL_TOP)
label(M1, "VSS", -EDGE + 1.0, sum(ptap_band) / 2)
label(M1, "VDDA", -EDGE + 1.0, sum(ntap_band) / 2)

for side, inputs, gates in ((-1, "VINP", "GBP"), (1, "VINN", "GBN")):
    # bottom-plate gates, one column a plate
    for k, (name, wn, wp) in enumerate(PLATES):
        strap_x = side * (4 + 8 * k)
        inner = strap_x - side * 0.15
        n = Device("nmos", wn, "0.13u", inner, side, NMOS_EDGE, up=False)
        p = Device("pmos", wp, "0.13u", inner, side, PMOS_EDGE, up=True)
        n.gate(gate_y)
        p.gate(trackb_y)
        wire(n.outer, n.middle, n.outer, input_y)
        wire(p.outer, p.middle, p.outer, input_y)
        via1(n.outer, input_y)
        stack(strap_x, n.middle)
        stack(strap_x, p.middle)
        box(M3, strap_x - STRAP, BOTTOM, strap_x + STRAP, 0.0)
        label(M3, "BOT" + ("P" if side < 0 else "N") + name, strap_x, -0.15)
        if k == 0:
            gate_end, input_end = n.gate_x, n.outer
    track(gate_y, gate_end, side * EDGE)
    track(input_y, input_end, side * EDGE)
    label(M2, gates, side * EDGE, gate_y)
    label(M2, inputs, side * EDGE, input_y)

    # top switch, its plate strip under the TOPP or TOPN riser
    top_x = side * 1.5
    switch = Device("nmos", "2u", "0.13u", top_x - side * 0.15, side, NMOS_EDGE, up=False)
    switch.gate(gate_y)
    box(M3, top_x - 0.1, switch.middle, top_x + 0.1, 0.0)
    stack(top_x, switch.middle)
    label(M3, "TOPP" if side < 0 else "TOPN", top_x, -0.15)
    vcm_y = switch.far - NEAR
    wire(switch.outer, switch.middle, switch.outer, vcm_y)
    via1(switch.outer, vcm_y)

    # power-down clamps, two in series below the switch
    upper = Device("nmos", "0.15u", "1u", top_x - side * 0.15, side, vcm_y - NEAR - 0.3, up=True)
    lower = Device("nmos", "0.15u", "1u", top_x - side * 0.15, side, upper.edge - 1.3, up=True)
    upper.gate(upper.edge - NEAR, via=False)
    lower.gate(lower.edge - NEAR, via=False)
    wire(top_x, switch.middle, top_x, upper.middle)
    wire(upper.outer, upper.middle, lower.outer, lower.middle)
    wire(upper.gate_x, upper.edge - NEAR, lower.gate_x, lower.edge - NEAR, half=0.1)
    wire(lower.inner, lower.middle, 0.0, lower.middle)
    pda_y = lower.edge - NEAR

# nets that cross the axis
track(gate_y, -switch.gate_x, switch.gate_x)
track(vcm_y, -switch.outer, switch.outer)
wire(-lower.gate_x, pda_y, lower.gate_x, pda_y, half=0.1)
wire(0.0, lower.middle, 0.0, ptap_band[0] + 0.5)
track(trackb_y, -EDGE, EDGE)
label(M2, "GT", 0.0, gate_y)
label(M2, "VCM", 0.0, vcm_y)
label(M1, "PDA", 0.0, pda_y)
label(M2, "TRACKB", -EDGE, trackb_y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
