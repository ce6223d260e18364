"""Draws runsar_timing with IHP's PCells into build/layout/runsar_timing.gds."""

import os

import pya

CELL = "runsar_timing"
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

# One column a gate input: its NMOS below, its PMOS above, one gate net for both.
# Each entry: gate net, NMOS (w, l, source, drain), PMOS (w, l, source, drain).
# Gates follow the signal from left to right. The three phase delays and the
# gates that take their outputs sit together, because the starved stages slow
# down with every femtofarad of wire.
INV = (0.3, 0.45)
WIDE = (0.6, 1.2)


def inverter(a, y, size=INV, l=0.13):
    wn, wp = size
    return [(a, (wn, l, "VSS", y), (wp, l, "VDDA", y))]


def delay(a, y, middle):
    return inverter(a, middle, (0.15, 0.3), 1.0) + inverter(middle, y, (0.15, 0.3), 1.0)


def nand2(a, b, y, node):
    return [(a, (0.45, 0.13, node, y), (0.45, 0.13, "VDDA", y)),
            (b, (0.45, 0.13, "VSS", node), (0.45, 0.13, "VDDA", y))]


def nand3(a, b, c, y, upper, lower):
    return [(a, (0.6, 0.13, upper, y), (0.45, 0.13, "VDDA", y)),
            (b, (0.6, 0.13, lower, upper), (0.45, 0.13, "VDDA", y)),
            (c, (0.6, 0.13, "VSS", lower), (0.45, 0.13, "VDDA", y))]


def nor2(a, b, y, node):
    return [(a, (0.3, 0.13, "VSS", y), (0.9, 0.13, "VDDA", node)),
            (b, (0.3, 0.13, "VSS", y), (0.9, 0.13, node, y))]


COLUMNS = (
    inverter("PD", "PDB") + inverter("PDB", "PDA")
    + nor2("CLK", "PD", "clkn", "xgclk_pm") + nand2("clkn", "FIRE", "latchb", "xgfire_nm")
    + inverter("latchb", "LATCH", WIDE)
    + nor2("SAMPLE", "PD", "sb", "xgs_pm") + inverter("sb", "s")
    + delay("s", "sd", "xd1_m")
    + nand3("s", "sd", "PDB", "topn", "xgtop_na", "xgtop_nb")
    + delay("sd", "sdd", "xd2_m")
    + nor2("s", "sdd", "driven", "xgdrive_pm")
    + delay("sdd", "sddd", "xd3_m")
    + nand2("sd", "sddd", "trackn", "xgtrack_nm")
    + nand3("sd", "sddd", "PDB", "boostn", "xgboost_na", "xgboost_nb")
    + inverter("topn", "TOP", WIDE) + inverter("TOP", "TOPB", WIDE)
    + delay("TOP", "topd", "xdtoplift_m") + nand2("TOP", "topd", "TOPLIFTB", "xgtoplift_nm")
    + inverter("driven", "drivem") + inverter("drivem", "DRIVE", WIDE)
    + inverter("trackn", "track", WIDE) + inverter("track", "TRACKB", (1.0, 2.0))
    + inverter("boostn", "BOOST") + inverter("BOOST", "BOOSTB")
    + delay("BOOST", "boostd", "xdlift_m") + nand2("BOOST", "boostd", "LIFTB", "xglift_nm")
)
INPUTS = ("CLK", "PD", "SAMPLE", "FIRE")
OUTPUTS = ("TOP", "TOPB", "TOPLIFTB", "TRACKB", "BOOST", "BOOSTB", "LIFTB", "DRIVE", "LATCH", "PDB", "PDA")


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, name, x, y):
    top.shapes(TEXT[layer]).insert(pya.DText(name, pya.DTrans(x, y)))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(M2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    box(M3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def track(y, x1, x2):
    """At least 0.75 um long, for M2.d's 0.144 um^2."""
    middle, half = (x1 + x2) / 2, max(abs(x2 - x1) / 2 + 0.145, 0.375)
    box(M2, middle - half, y - 0.1, middle + half, y + 0.1)


def riser(x, y1, y2):
    box(M3, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


variants = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    return variants[key]


def tie(kind, x1, y1, x2, y2):
    cell = pcell(kind, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x1, y1)))


def outline(w, l):
    """Width, source strip, drain strip and gate centre of one finger from its left edge.

    Below 0.3 um the PCell draws a dog-bone: its diffusion widens to 0.3 um
    around the contacts, so the row keeps 0.3 um of height for it."""
    if w < 0.3:
        return l + 0.74, 0.15, l + 0.59, 0.37 + l / 2, 0.3
    return l + 0.68, 0.15, l + 0.53, 0.34 + l / 2, w


def place(kind, w, l, x, edge, up):
    """One finger, gate edge at edge; returns its far edge."""
    width, _, _, _, height = outline(w, l)
    start = x - width / 2
    far = edge - height if up else edge + height
    cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng="1")
    code = pya.DTrans.R0 if up else pya.DTrans.M0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(code, start, far if up else edge + height)))
    return far


def gate_contact(x, l, edge, y):
    half = max(l, 0.30) / 2
    box(POLY, x - l / 2, min(edge, y), x + l / 2, max(edge, y))
    box(POLY, x - half, y - 0.15, x + half, y + 0.15)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(M1, x - 0.15, y - 0.155, x + 0.15, y + 0.155)


# columns, left to right
pitch = [1.3 if n[1] < 0.5 else 2.2 for _, n, _ in COLUMNS]
column_x = [sum(pitch[:k]) + pitch[k] / 2 for k in range(len(COLUMNS))]
right = sum(pitch)


# Track levels: a net takes the lowest free level of a channel from its
# leftmost to its rightmost point, in the order that nets first appear.
def levels(spans):
    taken, result = [], {}
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, last in enumerate(taken):
            if last + 0.9 < x1:
                taken[index] = x2
                result[net] = index
                break
        else:
            result[net] = len(taken)
            taken.append(x2)
    return result, len(taken)


# where each net touches each channel
lower, upper, gates = {}, {}, {}


def reach(spans, net, x):
    x1, x2 = spans.get(net, (x, x))
    spans[net] = (min(x1, x), max(x2, x))


def strips_of(w, l, x):
    width, source, drain, _, _ = outline(w, l)
    return x - width / 2 + source, x - width / 2 + drain


strips = []
for (net, n, p), x in zip(COLUMNS, column_x):
    n_strips, p_strips = strips_of(n[0], n[1], x), strips_of(p[0], p[1], x)
    strips.append((n_strips, p_strips))
    reach(gates, net, x)
    for terminal, strip in zip(n[2:], n_strips):
        if terminal != "VSS":
            reach(lower, terminal, strip)
    for terminal, strip in zip(p[2:], p_strips):
        if terminal != "VDDA":
            reach(upper, terminal, strip)

# A net driven here rises on Metal3 at its first drain strip, which every channel
# that holds the net extends to.
risers = {}
for (net, n, p), (n_strips, p_strips) in zip(COLUMNS, strips):
    for terminal, drain in ((n[3], n_strips[1]), (p[3], p_strips[1])):
        if terminal not in ("VSS", "VDDA") and terminal in lower and terminal in upper:
            risers.setdefault(terminal, drain)
for net in INPUTS:
    risers[net] = None
for net, x in risers.items():
    if x is None:
        continue
    for spans in (lower, upper, gates):
        if net in spans:
            reach(spans, net, x)

lower_level, lower_count = levels(lower)
upper_level, upper_count = levels(upper)
gate_level, gate_count = levels(gates)

# rows, bottom to top
MAX_N = max(n[0] for _, n, _ in COLUMNS)
MAX_P = max(p[0] for _, _, p in COLUMNS)
vss_band = (0.0, 1.0)
lower_y = [vss_band[1] + 0.5 + k * STEP for k in range(lower_count)]
n_edge = lower_y[-1] + NEAR + MAX_N
gate_y = [n_edge + NEAR + 0.4 + k * STEP for k in range(gate_count)]
p_edge = gate_y[-1] + 0.4 + NEAR
upper_y = [p_edge + MAX_P + NEAR + k * STEP for k in range(upper_count)]
vdda_band = (upper_y[-1] + 0.5, upper_y[-1] + 1.5)
height = vdda_band[1]

# substrate and well ties
tie("ptap1", 0.0, vss_band[0], right, vss_band[1])
tie("ntap1", 0.0, vdda_band[0], right, vdda_band[1])
box(NWELL, -0.24, p_edge - 0.4, right + 0.24, vdda_band[1] + 0.24)
box(M1, 0.08, vss_band[0] + 0.03, right - 0.08, vss_band[1] - 0.03)
box(M1, 0.08, vdda_band[0] + 0.03, right - 0.08, vdda_band[1] - 0.03)
label(M1, "VSS", 0.6, sum(vss_band) / 2)
label(M1, "VDDA", 0.6, sum(vdda_band) / 2)

# devices, straps and gate columns
for (net, n, p), x, (n_strips, p_strips) in zip(COLUMNS, column_x, strips):
    n_far = place("nmos", n[0], n[1], x, n_edge, up=True)
    p_far = place("pmos", p[0], p[1], x, p_edge, up=False)
    gate_contact(x, n[1], n_edge, n_edge + NEAR)
    gate_contact(x, p[1], p_edge, p_edge - NEAR)
    box(M1, x - 0.15, n_edge + NEAR, x + 0.15, p_edge - NEAR)
    via1(x, gate_y[gate_level[net]])
    for terminal, strip in zip(n[2:], n_strips):
        y = vss_band[1] - 0.1 if terminal == "VSS" else lower_y[lower_level[terminal]]
        box(M1, strip - 0.08, y, strip + 0.08, n_far + 0.1)
        if terminal != "VSS":
            via1(strip, y)
    for terminal, strip in zip(p[2:], p_strips):
        y = vdda_band[0] + 0.1 if terminal == "VDDA" else upper_y[upper_level[terminal]]
        box(M1, strip - 0.08, p_far - 0.1, strip + 0.08, y)
        if terminal != "VDDA":
            via1(strip, y)
box(PSD, strips[0][1][0] - 0.33, p_edge - 0.3, strips[-1][1][1] + 0.33, p_edge + MAX_P + 0.3)

# channels
for spans, level, ys in ((lower, lower_level, lower_y), (upper, upper_level, upper_y), (gates, gate_level, gate_y)):
    for net, (x1, x2) in spans.items():
        track(ys[level[net]], x1, x2)

# risers
for net, x in risers.items():
    if x is None:
        continue
    ys = [ys[level[net]] for spans, level, ys in
          ((lower, lower_level, lower_y), (upper, upper_level, upper_y), (gates, gate_level, gate_y)) if net in spans]
    riser(x, min(ys), max(ys))
    for y in ys:
        via2(x, y)

# ports: inputs on their gate tracks, outputs on their risers
for net in INPUTS:
    x1, _ = gates[net]
    label(M2, net, x1, gate_y[gate_level[net]])
for net in OUTPUTS:
    label(M3, net, risers[net], gate_y[gate_level[net]] if net in gates else lower_y[lower_level[net]])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
