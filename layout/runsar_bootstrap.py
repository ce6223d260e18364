"""Draws runsar_bootstrap with IHP's PCells into build/layout/runsar_bootstrap.gds."""

import os

import pya

# Placement: the devices sit under the boost capacitor in two rows, NMOS
# above and PMOS below, with a channel of Metal2 tracks between them. Every
# source and drain strip runs straight to the track of its net and every gate
# to a track of its own row, so no two wires share a layer where they cross.

CELL = "runsar_bootstrap"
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
VIA3 = layout.layer(49, 0)
M4 = layout.layer(50, 0)
VIA4 = layout.layer(66, 0)
M5 = layout.layer(67, 0)
TOPVIA1 = layout.layer(125, 0)
TM1 = layout.layer(126, 0)
TEXT = {M1: layout.layer(8, 25), M2: layout.layer(10, 25), M3: layout.layer(30, 25)}

STEP = 0.42   # track pitch on Metal2
NEAR = 0.45   # first track or gate contact from the edge of a row


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, name, x, y):
    top.shapes(TEXT[layer]).insert(pya.DText(name, pya.DTrans(x, y)))


def cut(layer, x, y, size=0.19):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(layer, x, y):
    """A landing pad long enough for the metal's minimum area."""
    box(layer, x - 0.145, y - 0.3, x + 0.145, y + 0.3)


def via1(x, y):
    cut(VIA1, x, y)
    box(M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    cut(VIA2, x, y)
    pad(M3, x, y)


def track(y, x1, x2):
    box(M2, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def riser(x, y1, y2):
    box(M3, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


variants = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    return variants[key]


class Device:
    """One PCell transistor, its diffusion's left edge at x. A device that
    hangs down has its gate edge at the top; one that stands up, at the bottom."""

    def __init__(self, kind, w, l, x, edge, up):
        cell = pcell(kind, w=w, l=l, ng="1")
        activ = pya.Region(cell.begin_shapes_rec(ACTIV)).bbox().to_dtype(layout.dbu)
        metal = sorted(pya.Region(cell.begin_shapes_rec(M1)).merged().each(), key=lambda p: p.bbox().left)
        poly = pya.Region(cell.begin_shapes_rec(POLY)).bbox().to_dtype(layout.dbu)
        self.height = activ.height()
        self.up = up
        self.edge = edge
        self.far = edge + self.height if up else edge - self.height
        self.middle = (edge + self.far) / 2
        base = edge if up else edge - self.height
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - activ.left, base - activ.bottom)))
        self.strips = [x - activ.left + p.bbox().to_dtype(layout.dbu).center().x for p in metal]
        self.gate_x = x - activ.left + poly.center().x
        self.length = poly.width()

    def gate(self, y):
        """Poly from the gate edge to a contact and Via1 at y."""
        half = max(self.length, 0.30) / 2
        box(POLY, self.gate_x - self.length / 2, self.edge, self.gate_x + self.length / 2, y)
        box(POLY, self.gate_x - half, y - 0.15, self.gate_x + half, y + 0.15)
        box(CONT, self.gate_x - 0.08, y - 0.08, self.gate_x + 0.08, y + 0.08)
        box(M1, self.gate_x - 0.15, y - 0.155, self.gate_x + 0.15, y + 0.155)
        via1(self.gate_x, y)

    def strap(self, index, y):
        """Metal1 from strip index to a Via1 at y."""
        x = self.strips[index]
        box(M1, x - 0.08, self.middle, x + 0.08, y)
        via1(x, y)


def tie(kind, x1, y1, x2, y2):
    cell = pcell(kind, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x1, y1)))


# boost capacitor, its plates' lower-left corner at the origin
SIDE = 16.5
capacitor = pcell("cmim", w=f"{SIDE}u", l=f"{SIDE}u")
top.insert(pya.DCellInstArray(capacitor.cell_index(), pya.DTrans(0, 0)))

# rows, top down
# GATE and top carry the boost, so every femtofarad that they see divides it.
# Their tracks lie next to each other, pg (at VDDA while held, at bot while
# boosting) lies away from both, and every track is only as long as its
# connections.
NMOS_EDGE = 7.8
gate_tracks = {net: NMOS_EDGE + NEAR + k * STEP for k, net in enumerate(("GATE", "LIFTB", "BOOSTB", "VDDA", "BOOST"))}
ptap_band = (NMOS_EDGE + 2.6, NMOS_EDGE + 3.6)
channel_top = NMOS_EDGE - 1.0 - NEAR
channel = {net: channel_top - k * STEP for k, net in enumerate(("pg", "VSS", "off", "VIN", "bot", "top", "GATE", "VDDA"))}
PMOS_EDGE = min(channel.values()) - NEAR - 0.5
pmos_gate_tracks = {net: PMOS_EDGE - NEAR - k * STEP for k, net in enumerate(("GATE", "pg"))}
ntap_band = (0.2, 1.2)

LEFT = -0.5
RIGHT = SIDE + 0.5

# NMOS row: name, w, l, x, gate net, and the nets of its two strips
NMOS = [
    ("bottom", "1u", "0.13u", 0.6, "LIFTB", ("bot", "VSS")),
    ("off_lower", "1u", "0.13u", 2.41, "BOOSTB", ("off", "VSS")),
    ("off_upper", "1u", "0.13u", 4.22, "VDDA", ("GATE", "off")),
    ("input", "0.15u", "0.5u", 6.43, "GATE", ("bot", "VIN")),
    ("follow", "0.3u", "0.13u", 8.67, "GATE", ("pg", "bot")),
    ("start", "0.5u", "0.13u", 10.48, "BOOST", ("pg", "bot")),
]
# PMOS row, each strip clear of the NMOS strips that reach the lower tracks;
# the release device's pg strip goes down to the pg gate track instead
PMOS = [
    ("charge", "0.5u", "0.13u", 1.45, "GATE", ("VDDA", "top")),
    ("connect", "0.5u", "0.13u", 3.26, "pg", ("GATE", "top")),
    ("release", "0.15u", "0.5u", 5.01, "GATE", ("pg", "top")),
]

# x of every connection on each track, the ports' tracks reaching the left edge
ends = {}


def reach(row, net, x):
    ends.setdefault((row, net), []).append(x)


for net in ("LIFTB", "BOOSTB", "BOOST"):
    reach("gate", net, LEFT)
for net in ("VIN", "VDDA"):
    reach("channel", net, LEFT)
reach("gate", "GATE", RIGHT)

for name, w, l, x, gate, nets in NMOS:
    device = Device("nmos", w, l, x, NMOS_EDGE, up=False)
    device.gate(gate_tracks[gate])
    reach("gate", gate, device.gate_x)
    for index, net in enumerate(nets):
        device.strap(index, channel[net])
        reach("channel", net, device.strips[index])

for name, w, l, x, gate, nets in PMOS:
    device = Device("pmos", w, l, x, PMOS_EDGE, up=True)
    device.gate(pmos_gate_tracks[gate])
    reach("pmos", gate, device.gate_x)
    for index, net in enumerate(nets):
        row, tracks = ("pmos", pmos_gate_tracks) if name == "release" and net == "pg" else ("channel", channel)
        device.strap(index, tracks[net])
        reach(row, net, device.strips[index])

# substrate tie, and the PMOS well tied to the capacitor's top plate
# The PMOS wells sit on top, so no junction is forward-biased once the plate
# rises above VDDA.
tie("ptap1", 0.0, ptap_band[0], SIDE, ptap_band[1])
VSS_X = 0.3
box(M1, VSS_X - 0.08, channel["VSS"], VSS_X + 0.08, ptap_band[0] + 0.5)
via1(VSS_X, channel["VSS"])
reach("channel", "VSS", VSS_X)
tie("ntap1", 0.8, ntap_band[0], 6.8, ntap_band[1])
box(NWELL, 0.56, ntap_band[0] - 0.24, 7.04, PMOS_EDGE + 0.5 + 0.31)
TOP_X = 4.6
well_y = sum(ntap_band) / 2
via1(TOP_X, well_y)
box(M2, TOP_X - 0.3, well_y - 0.145, TOP_X + 0.3, well_y + 0.145)
via2(TOP_X, well_y)

# nets on two rows of tracks, joined on Metal3
JOINS = [  # net, x, (row, track) pairs
    ("GATE", 5.6, (("pmos", pmos_gate_tracks), ("channel", channel), ("gate", gate_tracks))),
    ("pg", 3.665, (("pmos", pmos_gate_tracks), ("channel", channel))),
    ("VDDA", 1.0, (("channel", channel), ("gate", gate_tracks))),
]
for net, x, rows in JOINS:
    heights = [tracks[net] for _, tracks in rows]
    riser(x, min(heights), max(heights))
    for row, tracks in rows:
        via2(x, tracks[net])
        reach(row, net, x)


def stack(x, y, layers):
    """Cuts and pads up through the given (cut, metal) pairs."""
    for cut_layer, metal in layers:
        cut(cut_layer, x, y)
        pad(metal, x, y)


# lower plate down to its track
PLATE_X = SIDE + 0.3
reach("channel", "bot", PLATE_X)
stack(PLATE_X, channel["bot"], ((VIA2, M3), (VIA3, M4), (VIA4, M5)))

# upper plate past the lower plate's bottom edge and up to the top track
# TopVia1 lands on a Metal5 island clear of the lower plate, since the plate
# itself is the other terminal.
island_y = -0.6 - 0.65 - 0.31
riser(TOP_X, island_y, channel["top"])
via2(TOP_X, channel["top"])
reach("channel", "top", TOP_X)
stack(TOP_X, island_y, ((VIA3, M4), (VIA4, M5)))
box(M5, TOP_X - 0.31, island_y - 0.31, TOP_X + 0.31, island_y + 0.31)
cut(TOPVIA1, TOP_X, island_y, 0.42)
box(TM1, TOP_X - 0.82, island_y - 0.63, TOP_X + 0.82, 1.0)

rows = {"gate": gate_tracks, "channel": channel, "pmos": pmos_gate_tracks}
for (row, net), xs in ends.items():
    track(rows[row][net], min(xs), max(xs))

# ports at the edges, inner nets on their tracks
for net in ("BOOST", "BOOSTB", "LIFTB"):
    label(M2, net, LEFT, gate_tracks[net])
for net in ("VIN", "VDDA"):
    label(M2, net, LEFT, channel[net])
label(M2, "GATE", RIGHT, gate_tracks["GATE"])
label(M1, "VSS", 1.0, sum(ptap_band) / 2)
for net in ("top", "bot", "pg", "off"):
    label(M2, net, min(ends[("channel", net)]), channel[net])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
