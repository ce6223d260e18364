"""Draws runsar_comparator with IHP's PCells into build/layout/runsar_comparator.gds."""

import os

import pya

# device sizes: w, l and fingers
SIZES = {
    "tail": ("4u", "0.13u", 2),
    "input": ("2u", "1u", 1),
    "latch": ("3u", "0.35u", 1),
    "load": ("1u", "0.13u", 1),
    "reset": ("0.3u", "0.13u", 1),
    "clock1_n": ("0.5u", "0.13u", 1),
    "clock1_p": ("1u", "0.13u", 1),
    "clock2_n": ("1u", "0.13u", 1),
    "clock2_p": ("2u", "0.13u", 1),
    "isolate1_n": ("0.5u", "0.13u", 1),
    "isolate1_p": ("1u", "0.13u", 1),
    "isolate2_n": ("1u", "0.13u", 1),
    "isolate2_p": ("2u", "0.13u", 1),
    "nand_n": ("1.5u", "0.13u", 1),
    "nand_p": ("1u", "0.13u", 1),
    "buffer_n": ("1u", "0.13u", 1),
    "buffer_p": ("2u", "0.13u", 1),
}

# input fingers left to right in the two rows, A on INP and B on INN
INPUT_ROWS = ("ABBAABB", "BAABBAA")

CELL = "runsar_comparator"
OUTPUT = os.path.join("build", "layout", CELL + ".gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
PSD = layout.layer(14, 0)
NWELL = layout.layer(31, 0)
M1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
M2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
M3 = layout.layer(30, 0)
TEXT = {M1: layout.layer(8, 25), M2: layout.layer(10, 25), M3: layout.layer(30, 25)}

STEP = 0.42   # track pitch on Metal2
NEAR = 0.40   # first track or gate contact from the edge of a row


def um(text):
    return float(text.rstrip("u"))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, name, x, y):
    top.shapes(TEXT[layer]).insert(pya.DText(name, pya.DTrans(x, y)))


# cuts and wires

def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def track(y, x1, x2):
    box(M2, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def riser(x, y1, y2):
    box(M3, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


def stack(x, y, outward):
    """Metal1 to Metal3 at one point; the Metal2 piece is long enough for M2.d."""
    via1(x, y)
    box(M2, x - 0.145 + min(outward, 0), y - 0.1, x + 0.145 + max(outward, 0), y + 0.1)
    via2(x, y)


# transistors

class Device:
    def __init__(self, kind, size, cx, edge, up, mirror=False):
        w, l, fingers = SIZES[size]
        self.w, self.l, self.up = um(w) / fingers, um(l), up
        width = fingers * self.l + (fingers + 1) * 0.30 + 2 * fingers * 0.04
        side = -1 if mirror else 1
        start = cx - side * width / 2
        self.strips = [start + side * (0.15 + k * (self.l + 0.38)) for k in range(fingers + 1)]
        self.gates = [start + side * (0.34 + self.l / 2 + k * (self.l + 0.38)) for k in range(fingers)]
        self.edge = edge
        self.far = edge - self.w if up else edge + self.w
        code = {(False, True): pya.DTrans.R0, (True, True): pya.DTrans.M90,
                (False, False): pya.DTrans.M0, (True, False): pya.DTrans.R180}[(mirror, up)]
        cell = pcell(kind, w=w, l=l, ng=str(fingers))
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(code, start, self.far if up else edge + self.w)))

    @property
    def source(self):
        return self.strips[0]

    @property
    def drain(self):
        return self.strips[-1]

    def gate(self, reach, via=True):
        """Poly contact beyond the gate edge, reach um out; a Via1 on it unless via is False."""
        sign = 1 if self.up else -1
        y = self.edge + sign * reach
        for x in self.gates:
            half = max(self.l, 0.30) / 2
            box(POLY, x - self.l / 2, self.edge, x + self.l / 2, y)
            box(POLY, x - half, y - 0.15, x + half, y + 0.15)
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            box(M1, x - 0.15, y - 0.155, x + 0.15, y + 0.155)
            if via:
                via1(x, y)

    def strap(self, x, y, via=True):
        """Extends the Metal1 strip at x from the far edge to y."""
        box(M1, x - 0.08, self.far, x + 0.08, y)
        if via:
            via1(x, y)

    def tie_off(self, rail, outer):
        """A dummy: both strips down to the rail track, the gate onto the outer strip."""
        for strip in self.strips:
            self.strap(strip, rail)
        self.gate(NEAR, via=False)
        y = self.edge + NEAR
        box(M1, outer - 0.08, self.far, outer + 0.08, y + 0.155)
        box(M1, min(outer, self.gates[0]) - 0.08, y - 0.155, max(outer, self.gates[0]) + 0.08, y + 0.155)


variants = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    return variants[key]


def tie(kind, x1, y1, x2, y2):
    cell = pcell(kind, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x1, y1)))


def width(size):
    return um(SIZES[size][0]) / SIZES[size][2]


# rows, bottom to top

tail_edge = 1.75
tail_top = tail_edge + width("tail")
input1_edge = tail_top + NEAR + 3 * STEP + NEAR + width("input")
input2_edge = input1_edge + NEAR + 2 * STEP + 3 * STEP + NEAR + width("input")
latch_edge = input2_edge + NEAR + 4 * STEP + NEAR + width("latch")
well_band = (latch_edge + 1.30, latch_edge + 2.80)
load_edge = well_band[1] + 0.37 + NEAR + STEP
load_top = load_edge + max(width("load"), width("reset"))
middle_band = (load_top + NEAR + STEP + 0.73, load_top + NEAR + STEP + 1.73)
digital_p_width = max(width(size) for size in SIZES if size.endswith("_p"))
digital_p_far = middle_band[1] + 1.55
digital_p_edge = digital_p_far + digital_p_width
level = [digital_p_edge + NEAR + k * STEP for k in range(4)]
digital_n_edge = level[-1] + STEP + NEAR
digital_n_top = digital_n_edge + max(width(size) for size in SIZES if size.endswith("_n"))
n_level = digital_n_top + NEAR
top_band = (n_level + 0.37, n_level + 1.37)

GATE_X, DRAIN_X, DIFF_X, TAIL_X, IN_X = 1.4, 2.8, 4.2, 5.6, 7.0
ring_x = 12.24
well_x = 10.40
VSS_X = ring_x - 0.5

# substrate ring and well ties
# Segments of one ring stay 0.3 um apart, because the contacts of two abutting tie
# PCells can land closer than Cnt.b. Metal1 and pSD are drawn across the gaps.
tie("ptap1", -ring_x, 0.0, ring_x, 1.0)
tie("ptap1", -ring_x, top_band[0], ring_x, top_band[1])
for x in (-ring_x, ring_x - 1.0):
    tie("ptap1", x, 1.3, x + 1.0, top_band[0] - 0.3)
    box(M1, x + 0.08, 0.08, x + 0.92, top_band[1] - 0.08)
    box(PSD, x - 0.03, -0.03, x + 1.03, top_band[1] + 0.03)
for y1, y2 in ((0.0, 1.0), top_band):
    box(M1, -ring_x + 0.08, y1 + 0.03, ring_x - 0.08, y2 - 0.03)

tie("ntap1", -well_x, well_band[0], well_x, well_band[1])
tie("ntap1", -well_x, middle_band[0], well_x, middle_band[1])
for x in (-well_x, well_x - 1.0):
    tie("ntap1", x, well_band[1] + 0.3, x + 1.0, middle_band[0] - 0.3)
    tie("ntap1", x, middle_band[1] + 0.3, x + 1.0, digital_p_edge)
    box(M1, x + 0.08, well_band[0] + 0.03, x + 0.92, digital_p_edge - 0.03)
for y1, y2 in (well_band, middle_band):
    box(M1, -well_x + 0.08, y1 + 0.03, well_x - 0.08, y2 - 0.03)
box(NWELL, -well_x - 0.24, well_band[0] - 0.24, well_x + 0.24, digital_p_edge + 1.0)

label(M1, "VSS", 0.0, 0.5)
label(M1, "VDDA", -5.0, sum(middle_band) / 2)

# tail switch, gates toward the bottom ring
tail = Device("nmos", "tail", 0.0, tail_edge, up=False)
clock_y = tail_edge - NEAR
box(POLY, tail.gates[0] - tail.l / 2, clock_y - 0.15, tail.gates[1] + tail.l / 2, clock_y + 0.15)
for x in tail.gates:
    box(POLY, x - tail.l / 2, clock_y, x + tail.l / 2, tail_edge)
box(CONT, -0.08, clock_y - 0.08, 0.08, clock_y + 0.08)
box(M1, -0.15, clock_y - 0.155, 0.15, clock_y + 0.155)
stack(0.0, clock_y, 0.0)
box(M2, -0.37, clock_y - 0.1, 0.37, clock_y + 0.1)
for x in (tail.strips[0], tail.strips[2]):
    box(M1, x - 0.08, 0.5, x + 0.08, tail_edge)

# input pair: two rows of seven with a dummy at each end
INPUT_PITCH = um(SIZES["input"][1]) + 1.0
input_x = [INPUT_PITCH * (k - 4) for k in range(9)]
tracks = {}
for row, (edge, pattern) in enumerate(zip((input1_edge, input2_edge), INPUT_ROWS)):
    far = edge - width("input")
    # The tail track runs between dp and dn to keep their coupling low. dp is near the
    # first row and far from the second, so both nets see the same strap length.
    vss, lower, tail_y, upper = (far - NEAR - k * STEP for k in (3, 2, 1, 0))
    drains = {"A": upper, "B": lower} if row == 0 else {"A": lower, "B": upper}
    gates = {"A": edge + NEAR, "B": edge + NEAR + STEP} if row == 0 else {"A": edge + NEAR + STEP, "B": edge + NEAR}
    tracks[row] = dict(vss=vss, tail=tail_y, dp=drains["A"], dn=drains["B"], inp=gates["A"], inn=gates["B"])
    strips = []
    for k, x in enumerate(input_x):
        device = Device("nmos", "input", x, edge, up=True)
        if k in (0, 8):
            device.tie_off(vss, device.source if k == 0 else device.drain)
            continue
        finger = pattern[k - 1]
        device.strap(device.source, tail_y)
        device.strap(device.drain, drains[finger])
        device.gate(gates[finger] - edge)
        strips += device.strips
    span = max(abs(x) for x in strips)
    for y in (drains["A"], drains["B"], tail_y):
        track(y, -span, span)
    for y in (gates["A"], gates["B"]):
        track(y, -IN_X, IN_X)
    track(vss, -VSS_X, VSS_X)
    via1(-VSS_X, vss)
    via1(VSS_X, vss)

# tail drain up to the first row's tail track
tail.strap(tail.strips[1], tracks[0]["tail"])

# latch pair, mirrored about the axis, dummies outside
LATCH_PITCH = 1.4
latch_far = latch_edge - width("latch")
latch_drain_y, latch_source_y, latch_vss = latch_far - NEAR, latch_far - NEAR - STEP, latch_far - NEAR - 2 * STEP
latch_gate_y = latch_edge + NEAR
for side in (-1, 1):
    drains, sources, gates = [], [], []
    for k in range(4):
        x = side * LATCH_PITCH * (k + 0.5)
        device = Device("nmos", "latch", x, latch_edge, up=True, mirror=side > 0)
        if k == 3:
            device.tie_off(latch_vss, device.source)
            continue
        device.strap(device.drain, latch_drain_y)
        device.strap(device.source, latch_source_y)
        device.gate(NEAR)
        drains.append(device.drain)
        sources.append(device.source)
        gates.append(x)
    track(latch_drain_y, min(drains, key=abs), max(drains, key=abs))
    track(latch_source_y, min(sources, key=abs), side * DIFF_X)
    track(latch_gate_y, min(gates, key=abs), max(gates, key=abs))
track(latch_vss, -VSS_X, VSS_X)
via1(-VSS_X, latch_vss)
via1(VSS_X, latch_vss)

# loads and resets, mirrored, gates facing the latch
LOAD_PITCH = 1.4
load_gate_y, reset_gate_y = load_edge - NEAR, load_edge - NEAR - STEP
load_drain_y, reset_drain_y = load_top + NEAR, load_top + NEAR + STEP
# the row from the axis out: three loads, the outn or outp reset, the dp or dn reset, a dummy
for side in (-1, 1):
    outputs, gates = [], []
    for k, size in enumerate(("load", "load", "load", "reset", "reset", "load")):
        x = side * LOAD_PITCH * (k + 0.5)
        device = Device("pmos", size, x, load_edge, up=False, mirror=side > 0)
        for strip in device.strips[:1] if k < 5 else device.strips:
            box(M1, strip - 0.08, device.far, strip + 0.08, middle_band[0] + 0.1)
        if k == 5:
            device.gate(NEAR, via=False)
            box(M1, x - 0.1, well_band[1] - 0.1, x + 0.1, load_gate_y)
            dummy = device
        elif k < 4:
            device.strap(device.drain, load_drain_y)
            device.gate(NEAR if k < 3 else NEAR + STEP)
            outputs.append(device.drain)
            gates += [x] if k < 3 else []
        else:
            device.strap(device.drain, reset_drain_y)
            device.gate(NEAR + STEP)
            track(reset_drain_y, device.drain, side * DIFF_X)
            track(reset_gate_y, -x, x)
    track(load_gate_y, min(gates, key=abs), max(gates, key=abs))
    track(load_drain_y, min(outputs, key=abs), max(outputs, key=abs))
edge_x = max(abs(x) for x in dummy.strips) + 0.33
box(PSD, -edge_x, load_edge - 0.3, edge_x, load_top + 0.3)

# cross-coupling over the well ties
# Both crossings lie between two VDDA shields, so each sees the same neighbours and
# the clk track above couples to neither.
middle = sum(well_band) / 2
cross_outp, cross_outn = middle - 0.21, middle + 0.21
track(cross_outp, -GATE_X, DRAIN_X)
track(cross_outn, -DRAIN_X, GATE_X)
for y in (middle - 0.63, middle + 0.63):
    track(y, -DRAIN_X - 0.5, DRAIN_X + 0.5)
    for x in (-DRAIN_X - 0.5, DRAIN_X + 0.5):
        via1(x, y)

# digital part: clock buffer, isolation inverters, SR latch, output buffer
DIGITAL_PITCH = 1.3
COLUMNS = [  # name, NMOS size, PMOS size, mirrored
    ("clock1", "clock1_n", "clock1_p", False),
    ("clock2", "clock2_n", "clock2_p", True),
    ("isolate_n1", "isolate1_n", "isolate1_p", False),
    ("isolate_n2", "isolate2_n", "isolate2_p", False),
    ("setb", "nand_n", "nand_p", False),
    ("qb", "nand_n", "nand_p", False),
    ("vdda", "nand_n", "nand_p", False),
    ("pdb", "nand_n", "nand_p", True),
    ("q", "nand_n", "nand_p", True),
    ("rstb", "nand_n", "nand_p", True),
    ("isolate_p2", "isolate2_n", "isolate2_p", True),
    ("isolate_p1", "isolate1_n", "isolate1_p", True),
    ("buffer", "buffer_n", "buffer_p", False),
]
q_y, clock_jump_y, land_y = digital_p_far - NEAR, digital_p_far - NEAR - STEP, digital_p_far - NEAR - 2 * STEP
column = {}
for k, (name, n_size, p_size, mirror) in enumerate(COLUMNS):
    x = DIGITAL_PITCH * (k - 6.5)
    n = Device("nmos", n_size, x, digital_n_edge, up=False, mirror=mirror)
    p = Device("pmos", p_size, x, digital_p_edge, up=True, mirror=mirror)
    n.gate(NEAR, via=False)
    p.gate(NEAR, via=False)
    box(M1, x - 0.15, digital_p_edge + NEAR, x + 0.15, digital_n_edge - NEAR)
    box(M1, p.source - 0.08, middle_band[1] - 0.1, p.source + 0.08, p.far)
    column[name] = (x, n, p)
leftmost, rightmost = column["clock1"][2], column["buffer"][2]
box(PSD, min(leftmost.strips) - 0.33, digital_p_far - 0.3, max(rightmost.strips) + 0.33, digital_p_edge + 0.3)

# VSS shields between the isolation inputs and their outer neighbours, so that the
# falling latchb does not kick outn alone at the clock edge
for x in (column["isolate_n1"][0] - DIGITAL_PITCH / 2, column["isolate_p1"][0] + DIGITAL_PITCH / 2):
    box(M1, x - 0.1, digital_p_edge + 0.25, x + 0.1, top_band[0] + 0.1)


def to_vss(device, x):
    box(M1, x - 0.08, device.far, x + 0.08, top_band[0] + 0.1)


def gate_via(name, y):
    via1(column[name][0], y)


# inverters: drains joined by a riser
for name in ("clock1", "clock2", "isolate_n1", "isolate_n2", "isolate_p2", "isolate_p1", "buffer"):
    x, n, p = column[name]
    to_vss(n, n.source)
    outward = 0.45 if p.source > p.drain else -0.45
    p_y = clock_jump_y if name == "clock2" else land_y
    p.strap(p.drain, p_y)
    n.strap(n.drain, n_level)
    stack(p.drain, p_y, 0.0 if name == "clock2" else outward)
    stack(n.drain, n_level, outward)
    riser(p.drain, p_y, top_band[1] if name == "buffer" else n_level)

# SR latch: stacks bridged on Metal1, PMOS drains on a track each side
for side, names in ((-1, ("setb", "qb", "vdda")), (1, ("rstb", "q", "pdb"))):
    devices = [column[name] for name in names]
    to_vss(devices[0][1], devices[0][1].source)
    for (_, lower, _), (_, upper, _) in zip(devices, devices[1:]):
        lower.strap(lower.drain, n_level, via=False)
        upper.strap(upper.source, n_level, via=False)
        ends = (lower.drain, upper.source)
        box(M1, min(ends) - 0.08, n_level - 0.08, max(ends) + 0.08, n_level + 0.08)
    last_n, last_p = devices[-1][1], devices[-1][2]
    for _, _, p in devices:
        p.strap(p.drain, q_y)
    track(q_y, devices[0][2].drain, last_p.drain)
    last_n.strap(last_n.drain, n_level)
    stack(last_n.drain, n_level, side * 0.45)
    via2(last_p.drain, q_y)
    riser(last_p.drain, q_y, n_level)

# clk from the clock buffer down the axis
# The track goes on past the axis, so it crosses the outp spine as it crosses the outn one.
track(clock_jump_y, column["clock2"][2].drain, DRAIN_X + 0.3)
via2(0.0, clock_jump_y)
riser(0.0, clock_y, clock_jump_y)
via2(0.0, reset_gate_y)

# gate jumpers between the rows
q_riser, qb_riser = column["vdda"][2].drain, column["pdb"][2].drain
JUMPERS = [  # level, from (a Metal3 riser), to (a gate column)
    (0, column["clock1"][2].drain, "clock2"),
    (0, column["isolate_n1"][2].drain, "isolate_n2"),
    (0, q_riser, "q"),
    (0, column["isolate_p1"][2].drain, "isolate_p2"),
    (1, -DRAIN_X, "isolate_n1"),
    (1, DRAIN_X, "isolate_p1"),
    (2, column["isolate_n2"][2].drain, "setb"),
    (2, column["isolate_p2"][2].drain, "rstb"),
    (3, qb_riser, "qb"),
]
for index, x, name in JUMPERS:
    y = level[index]
    track(y, x, column[name][0])
    via2(x, y)
    gate_via(name, y)

# qb to the output buffer over the top ring, away from the outp jumper
buffer_x, buffer_tap = column["buffer"][0], column["buffer"][2].drain + 0.5
over_ring = n_level + STEP
riser(qb_riser, n_level, over_ring)
via2(qb_riser, over_ring)
track(over_ring, qb_riser, buffer_tap)
via2(buffer_tap, over_ring)
riser(buffer_tap, level[3], over_ring)
track(level[3], buffer_x, buffer_tap)
via2(buffer_tap, level[3])
gate_via("buffer", level[3])

# VDDA onto the tied-high NAND input
vdda_x = column["vdda"][2].source
via1(vdda_x, sum(middle_band) / 2)
stack(vdda_x, sum(middle_band) / 2, -0.45)
riser(vdda_x, sum(middle_band) / 2, level[2])
via2(vdda_x, level[2])
box(M2, vdda_x - 0.5, level[2] - 0.1, column["vdda"][0] + 0.145, level[2] + 0.1)
gate_via("vdda", level[2])

# ports from the top edge
for name, x, gate in (("LATCH", column["clock1"][0] - 0.6, "clock1"), ("PDB", column["pdb"][0] + 0.65, "pdb")):
    track(level[1], x, column[gate][0])
    via2(x, level[1])
    gate_via(gate, level[1])
    riser(x, level[1], top_band[1])
    label(M3, name, x, top_band[1] - 0.2)
label(M3, "CMP", column["buffer"][2].drain, top_band[1] - 0.2)

# risers through the core
riser(-IN_X, 0.2, tracks[1]["inp"])
riser(IN_X, 0.2, tracks[1]["inp"])
for row in (0, 1):
    via2(-IN_X, tracks[row]["inp"])
    via2(IN_X, tracks[row]["inn"])
    for side in (-1, 1):
        via2(side * TAIL_X, tracks[row]["tail"])
    via2(-DIFF_X, tracks[row]["dp"])
    via2(DIFF_X, tracks[row]["dn"])
for side in (-1, 1):
    riser(side * TAIL_X, tracks[0]["tail"], tracks[1]["tail"])
    riser(side * DIFF_X, min(tracks[0]["dp"], tracks[0]["dn"]), reset_drain_y)
    via2(side * DIFF_X, latch_source_y)
    via2(side * DIFF_X, reset_drain_y)
    riser(side * GATE_X, latch_gate_y, load_gate_y)
    via2(side * GATE_X, latch_gate_y)
    via2(side * GATE_X, load_gate_y)
    riser(side * DRAIN_X, latch_drain_y, level[1])
    via2(side * DRAIN_X, latch_drain_y)
    via2(side * DRAIN_X, load_drain_y)
via2(-GATE_X, cross_outp)
via2(DRAIN_X, cross_outp)
via2(GATE_X, cross_outn)
via2(-DRAIN_X, cross_outn)

label(M3, "INP", -IN_X, 0.5)
label(M3, "INN", IN_X, 0.5)
label(M3, "dp", -DIFF_X, tracks[1]["tail"])
label(M3, "dn", DIFF_X, tracks[1]["tail"])
label(M3, "outn", -DRAIN_X, cross_outp)
label(M3, "outp", DRAIN_X, cross_outn)
label(M2, "tail", 0.0, tracks[0]["tail"])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
