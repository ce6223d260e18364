"""Draws runsar_driver with IHP's PCells into build/layout/runsar_driver.gds."""

import os

import pya

# Placement rule: slice k (0 for the dummy, 1 for bit 0 ... 8 for bit 7) is an
# 8 um column centred at x = -(4 + 8k) for BOTP and +(4 + 8k) for BOTN, the N
# column the mirror image of the P one. Every column holds four device rows,
# each device at a fixed offset u from the column centre (u grows away from the
# axis): the VREF PMOS, the slice NMOS, the VDDA PMOS and the buffer NMOS. Each
# row brings its gates to the channel on one side and its diffusion strips to
# the channel on the other, where every net has its own Metal2 track, and
# Metal3 risers at fixed offsets join a net's tracks across the channels.

CELL = "runsar_driver"
OUTPUT = os.path.join("build", "layout", CELL + ".gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)

ACTIV = layout.layer(1, 0)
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

STEP = 0.42      # Metal2 track pitch
NEAR = 0.40      # gate contact beyond the gate edge
PITCH = 8.0      # the array's bottom-plate pitch
EDGE = 78.0      # half width of the cell
SLICES = 9       # dummy and bits 0 to 7, each side

# Device sizes from circuits/runsar_driver.sp, by slice k: output wp, wn,
# fingers, lengths, then the code buffer's wpa, wna, wp, wn.
SLICE_SIZES = {
    8: dict(wp=18.7, wn=6.76, nfp=7, nfn=2),
    7: dict(wp=9.4, wn=3.59, nfp=4),
    6: dict(wp=4.7, wn=1.9, nfp=2),
    5: dict(wp=2.4, wn=1.02),
    4: dict(wp=1.26, wn=0.552),
    3: dict(wp=0.68, wn=0.235),
    2: dict(wp=0.54, wn=0.18, lup=0.17, ldn=0.28),
    1: dict(wp=0.47, wn=0.18, lup=0.24, ldn=0.43),
    0: dict(wp=0.47, wn=0.18, lup=0.24, ldn=0.43),
}
BUFFER_SIZES = {
    8: (0.9, 0.6, 3.2, 2.1),
    7: (0.6, 0.4, 1.6, 1.1),
    6: (0.45, 0.3, 0.84, 0.56),
    5: (0.3, 0.15, 0.45, 0.3),
    4: (0.3, 0.15, 0.3, 0.15),
    3: (0.3, 0.15, 0.3, 0.15),
    2: (0.3, 0.15, 0.3, 0.15),
    1: (0.3, 0.15, 0.3, 0.15),
}
ENABLE_SIZES = {"ea": 6.0, "eb": 3.0, "ec": 8.0, "ed": 4.0}


def slice_devices(k):
    size = dict(nfp=1, nfn=1, lup=0.13, ldn=0.13)
    size.update(SLICE_SIZES[k])
    wp, wn = size["wp"], size["wn"]
    return {
        "pa": ("pmos", max(wp / 4, 0.15), 0.13, 1),
        "pb": ("pmos", max(wp / 8, 0.16), 0.13, 1),
        "na": ("nmos", max(wp / 4, 0.15), 0.13, 1),
        "nb": ("nmos", max(wp / 4, 0.15), 0.13, 1),
        "qa": ("pmos", max(1.5 * wn, 0.15), 0.13, 1),
        "qb": ("pmos", max(1.5 * wn, 0.15), 0.13, 1),
        "ra": ("nmos", max(wn / 4, 0.15), 0.13, 1),
        "rb": ("nmos", max(wn / 4, 0.15), 0.13, 1),
        "op": ("pmos", wp, size["lup"], size["nfp"]),
        "on": ("nmos", wn, size["ldn"], size["nfn"]),
    }


# shapes

def grid(value):
    return round(value / 0.005) * 0.005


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


def track(y, xs):
    """A Metal2 track through every x in xs, long enough for M2.d."""
    x1, x2 = min(xs) - 0.145, max(xs) + 0.145
    if x2 - x1 < 0.8:
        middle = grid((x1 + x2) / 2)
        x1, x2 = middle - 0.4, middle + 0.4
    box(M2, x1, y - 0.1, x2, y + 0.1)


def riser(x, y1, y2):
    box(M3, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


def wire(x, y1, y2):
    box(M1, x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


variants = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    return variants[key]


def tie(kind, x1, y1, x2, y2):
    cell = pcell(kind, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x1, y1)))


def shapes_of(cell, layer):
    found = set()
    for shape in cell.each_shape(layer):
        found.add((round(shape.dbox.left, 3), round(shape.dbox.bottom, 3),
                   round(shape.dbox.right, 3), round(shape.dbox.top, 3)))
    return sorted(found)


class Device:
    """A PCell whose active area is centred at x, hanging from y (down) or standing on it (up)."""

    def __init__(self, kind, width, length, fingers, x, y, down):
        cell = pcell(kind, w=f"{width:.4f}u", l=f"{length:.2f}u", ng=str(fingers))
        actives = shapes_of(cell, ACTIV)
        left = min(a[0] for a in actives)
        right = max(a[2] for a in actives)
        bottom = min(a[1] for a in actives)
        height = max(a[3] for a in actives) - bottom
        origin_x = grid(x - (left + right) / 2)
        origin_y = grid((y - height if down else y) - bottom)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(origin_x, origin_y)))
        self.top, self.bottom = origin_y + bottom + height, origin_y + bottom
        strips = sorted({round((m[0] + m[2]) / 2, 3) for m in shapes_of(cell, M1)})
        gates = sorted({round((p[0] + p[2]) / 2, 3) for p in shapes_of(cell, POLY)})
        self.strips = [origin_x + s for s in strips]
        self.gates = [origin_x + g for g in gates]
        self.length = length

        # Below 0.3 um a width off the 10 nm grid leaves the PCell without contacts,
        # so they are added here on its contact pads.
        if not shapes_of(cell, CONT):
            for pad in actives:
                if abs(pad[2] - pad[0] - 0.3) < 1e-3 and abs(pad[3] - pad[1] - 0.3) < 1e-3:
                    cx, cy = origin_x + (pad[0] + pad[2]) / 2, origin_y + (pad[1] + pad[3]) / 2
                    box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
                    box(M1, cx - 0.08, cy - 0.13, cx + 0.08, cy + 0.13)

    def gate(self, y, drop=None):
        """Contacts every gate beyond the edge facing y, bars them together and runs Metal1 to y at drop."""
        up = y > self.top
        edge = self.top if up else self.bottom
        pad = edge + NEAR if up else edge - NEAR
        half = max(self.length, 0.30) / 2
        for x in self.gates:
            box(POLY, x - self.length / 2, edge, x + self.length / 2, pad)
            box(POLY, x - half, pad - 0.15, x + half, pad + 0.15)
            box(CONT, x - 0.08, pad - 0.08, x + 0.08, pad + 0.08)
        box(POLY, self.gates[0] - half, pad - 0.15, self.gates[-1] + half, pad + 0.15)
        middle = grid((self.gates[0] + self.gates[-1]) / 2) if drop is None else drop
        box(M1, min(self.gates[0] - 0.15, middle - 0.08), pad - 0.155,
            max(self.gates[-1] + 0.15, middle + 0.08), pad + 0.155)
        wire(middle, pad, y)
        via1(middle, y)
        return middle

    def strap(self, x, y, via=True):
        """Runs the strip at x from the device's edge facing y to y."""
        # from inside the active area, since a narrow PCell's Metal1 stops short of its edge
        wire(x, self.top - 0.1 if y > self.top else self.bottom + 0.1, y)
        if via:
            via1(x, y)


# rows, top to bottom

def tallest(names):
    return max(w / n for k in range(SLICES) for name, (kind, w, l, n) in slice_devices(k).items()
               if name in names)


def tracks_below(y, count, pitch=STEP):
    return [y - k * pitch for k in range(count)]


vref_band = (-1.6, -0.6)
c0 = tracks_below(vref_band[0] - 0.45, 3)                   # ng, nb, out
row_v = c0[-1] - 0.45
row_v_bottom = row_v - tallest(("op", "qa", "qb"))
c1 = tracks_below(row_v_bottom - NEAR - 0.5, 5)             # pg, enb, d, en, ng
row_n = c1[-1] - 0.5 - NEAR
row_n_bottom = row_n - tallest(("na", "nb", "ra", "rb", "on"))
c2 = tracks_below(row_n_bottom - 0.45, 4)                   # out, pg, na, ng
vss_band = (c2[-1] - 1.45, c2[-1] - 0.45)
vdda_band = (vss_band[0] - 1.6, vss_band[0] - 0.6)
c3 = tracks_below(vdda_band[0] - 0.45, 3)                   # pg, a, out
row_d = c3[-1] - 0.45
row_d_bottom = row_d - max(ENABLE_SIZES["ea"], ENABLE_SIZES["ec"], tallest(("pa", "pb")))
# The eight code lines that cross to the N side take a double pitch, which
# halves their capacitance (bit 7 has 31 fF, against 67 fF at the single pitch).
c4_top = row_d_bottom - NEAR - 0.5
c4 = [c4_top] + tracks_below(c4_top - 2 * STEP, 8, 2 * STEP)
c4 += tracks_below(c4[-1] - 2 * STEP, 3)                    # en, eight crossings, code, a, d
row_b = c4[-1] - 0.5 - NEAR
row_b_bottom = row_b - max(ENABLE_SIZES["eb"], ENABLE_SIZES["ed"])
c5 = tracks_below(row_b_bottom - 0.45, 2)                   # a, out
bottom_band = (c5[-1] - 1.45, c5[-1] - 0.45)
bottom = bottom_band[0] - 0.3

C0 = dict(ng=c0[0], nb=c0[1], out=c0[2])
C1 = dict(pg=c1[0], enb=c1[1], d=c1[2], en=c1[3], ng=c1[4])
C2 = dict(out=c2[0], pg=c2[1], na=c2[2], ng=c2[3])
C3 = dict(pg=c3[0], a=c3[1], out=c3[2])
C4 = dict(en=c4[0], code=c4[9], a=c4[10], d=c4[11])
CROSSING = {k: c4[9 - k] for k in range(1, 9)}

# offsets from the column centre
U_QA, U_NA = -2.77, -1.6                       # qa over ra, na, nb, qb over rb
U_PA, U_PB, U_BUFA, U_BUFB = -2.8, -1.6, 0.8, 2.0
R_OUT, R_PG, R_NG, R_D, R_A, R_CODE = 0.0, -2.0, 2.0, -1.2, 1.2, 1.8

# The output gates are tapped beside the output's riser, not under it, and the
# ng and pg risers keep 2 um from it. With the taps under the riser and the
# risers 0.6 um off, the bit-0 plate coupled 3.4 fF into its own gates, against
# 0.8 fF now.
U_TAP = 0.7

# supplies
tie("ntap1", -EDGE + 0.3, vref_band[0], EDGE - 0.3, vref_band[1])
tie("ptap1", -EDGE + 0.3, vss_band[0], EDGE - 0.3, vss_band[1])
tie("ntap1", -EDGE + 0.3, vdda_band[0], EDGE - 0.3, vdda_band[1])
tie("ptap1", -EDGE + 0.3, bottom_band[0], EDGE - 0.3, bottom_band[1])
for y1, y2 in (vref_band, vss_band, vdda_band, bottom_band):
    box(M2, -EDGE + 0.4, y1 + 0.1, EDGE - 0.4, y2 - 0.1)
    for k in range(int((2 * EDGE - 1.6) / 1.0) + 1):
        x = -EDGE + 0.8 + k * 1.0
        for y in (y1 + 0.25, y2 - 0.25):
            box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
box(NWELL, -EDGE + 0.06, row_v_bottom - 0.31, EDGE - 0.06, vref_band[1] + 0.24)
box(NWELL, -EDGE + 0.06, row_d_bottom - 0.31, EDGE - 0.06, vdda_band[1] + 0.24)
box(PSD, -EDGE + 0.6, row_v_bottom - 0.3, EDGE - 0.6, row_v + 0.3)
box(PSD, -EDGE + 0.6, row_d_bottom - 0.3, EDGE - 0.6, row_d + 0.3)

# The two VSS bands are joined at both ends of the row.
for x in (-EDGE + 0.8, EDGE - 0.8):
    riser(x, bottom_band[0] + 0.5, vss_band[0] + 0.5)
    for y in (bottom_band[0] + 0.5, vss_band[0] + 0.5):
        via2(x, y)

label(M2, "VREF", 0.0, sum(vref_band) / 2)
label(M2, "VSS", 0.0, sum(vss_band) / 2)
label(M2, "VDDA", 0.0, sum(vdda_band) / 2)

row_taps = {"en": [], "enb": [], "en_lower": []}


def column(k, side, data):
    """One slice and its predriver at column k of side -1 (P) or +1 (N)."""
    centre = side * (4 + PITCH * k)

    def at(u):
        return centre + side * u

    devices = slice_devices(k)

    def place(name, u, y, down):
        kind, width, length, fingers = devices[name]
        return Device(kind, width, length, fingers, at(u), y, down)

    # VREF row: strips up, gates down
    op = place("op", 0.0, row_v, True)
    qa = place("qa", U_QA, row_v, True)
    qb = place("qb", -U_QA, row_v, True)
    outs = []
    for index, x in enumerate(sorted(op.strips, key=lambda s: side * (s - centre))):
        if index % 2:
            op.strap(x, C0["out"])
            outs.append(x)
        else:
            op.strap(x, vref_band[0] + 0.5, via=False)
    qa_inner, qa_outer = sorted(qa.strips, key=lambda s: side * (s - centre), reverse=True)
    qb_inner, qb_outer = sorted(qb.strips, key=lambda s: side * (s - centre))
    qa.strap(qa_outer, vref_band[0] + 0.5, via=False)
    qa.strap(qa_inner, C0["nb"])
    qb.strap(qb_inner, C0["nb"])
    qb.strap(qb_outer, C0["ng"])
    track(C0["out"], outs + [at(R_OUT)])
    track(C0["nb"], [qa_inner, qb_inner])
    track(C0["ng"], [qb_outer, at(R_NG)])
    op_gate = op.gate(C1["pg"], at(-U_TAP))
    qa.gate(C1["d"])
    row_taps["enb"].append(qb.gate(C1["enb"]))

    # slice NMOS: gates up, strips down
    on = place("on", 0.0, row_n, True)
    na = place("na", U_NA, row_n, True)
    nb = place("nb", -U_NA, row_n, True)
    ra = place("ra", U_QA, row_n, True)
    rb = place("rb", -U_QA, row_n, True)
    on_gate = on.gate(C1["ng"], at(U_TAP))
    d_gates = [na.gate(C1["d"]), ra.gate(C1["d"])]
    row_taps["en"].append(nb.gate(C1["en"]))
    row_taps["enb"].append(rb.gate(C1["enb"]))
    track(C1["pg"], [op_gate, at(R_PG)])
    track(C1["d"], d_gates + [at(R_D)])
    track(C1["ng"], [on_gate, at(R_NG)])

    outs = []
    for index, x in enumerate(sorted(on.strips, key=lambda s: side * (s - centre))):
        if (index % 2) == (1 if len(on.strips) > 2 else 0):
            on.strap(x, C2["out"])
            outs.append(x)
        else:
            on.strap(x, vss_band[0] + 0.5, via=False)
    na_inner, na_outer = sorted(na.strips, key=lambda s: side * (s - centre))
    nb_inner, nb_outer = sorted(nb.strips, key=lambda s: side * (s - centre))
    ra_inner, ra_outer = sorted(ra.strips, key=lambda s: side * (s - centre))
    rb_inner, rb_outer = sorted(rb.strips, key=lambda s: side * (s - centre))
    na.strap(na_outer, C2["pg"])
    na.strap(na_inner, C2["na"])
    nb.strap(nb_inner, C2["na"])
    ra.strap(ra_outer, C2["ng"])
    rb.strap(rb_inner, C2["ng"])
    for device, x in ((nb, nb_outer), (ra, ra_inner), (rb, rb_outer)):
        device.strap(x, vss_band[0] + 0.5, via=False)
    track(C2["out"], outs + [at(R_OUT)])
    track(C2["pg"], [na_outer, at(R_PG)])
    track(C2["na"], [na_inner, nb_inner])
    track(C2["ng"], [ra_outer, rb_inner, at(R_NG)])

    # output, ng and pg risers
    box(M3, at(R_OUT) - 0.1, C2["out"] - 0.145, at(R_OUT) + 0.1, 0.0)
    for y in (C0["out"], C2["out"]):
        via2(at(R_OUT), y)
    riser(at(R_NG), C0["ng"], C2["ng"])
    for y in (C0["ng"], C1["ng"], C2["ng"]):
        via2(at(R_NG), y)
    riser(at(R_PG), C1["pg"], C3["pg"])
    for y in (C1["pg"], C2["pg"], C3["pg"]):
        via2(at(R_PG), y)

    # VDDA row: NAND PMOS and the buffers' PMOS, strips up, gates down
    pa = place("pa", U_PA, row_d, True)
    pb = place("pb", U_PB, row_d, True)
    pa_inner, pa_outer = sorted(pa.strips, key=lambda s: side * (s - centre))
    pb_inner, pb_outer = sorted(pb.strips, key=lambda s: side * (s - centre))
    pa.strap(pa_inner, C3["pg"])
    pb.strap(pb_inner, C3["pg"])
    pa.strap(pa_outer, vdda_band[0] + 0.5, via=False)
    pb.strap(pb_outer, vdda_band[0] + 0.5, via=False)
    track(C3["pg"], [pa_inner, pb_inner, at(R_PG)])
    row_taps["en_lower"].append(pb.gate(C4["en"]))
    pa_gate_y = CROSSING[k] if side < 0 and k > 0 else C4["d"]
    pa_gate = pa.gate(pa_gate_y)

    # inverters: PMOS in the VDDA row over NMOS in the buffer row
    def inverter(u, wp, wn, gate_y, output_y3, output_y5):
        p = Device("pmos", wp, 0.13, 1, at(u), row_d, True)
        n = Device("nmos", wn, 0.13, 1, at(u), row_b, True)
        p_inner, p_outer = sorted(p.strips, key=lambda s: side * (s - centre))
        n_inner, n_outer = sorted(n.strips, key=lambda s: side * (s - centre))
        p.strap(p_outer, vdda_band[0] + 0.5, via=False)
        n.strap(n_outer, bottom_band[1] - 0.5, via=False)
        p.strap(p_inner, output_y3)
        n.strap(n_inner, output_y5)
        x = p.gate(gate_y)
        n.gate(gate_y)
        return x, p_inner, n_inner

    if k == 0:
        # dummy: data input on its supply, and one of the two enable buffers
        tie_y = vss_band[0] + 0.5 if side < 0 else vdda_band[0] + 0.5
        riser(at(R_D), C1["d"], C4["d"])
        for y in (C1["d"], tie_y, C4["d"]):
            via2(at(R_D), y)
        track(C4["d"], [pa_gate, at(R_D)])
        if side < 0:
            gate, p_drain, n_drain = inverter(U_BUFB, ENABLE_SIZES["ea"], ENABLE_SIZES["eb"],
                                              C4["code"], C3["out"], c5[1])
            track(C4["code"], [gate, at(R_CODE)])
            box(M3, at(R_CODE) - 0.1, bottom, at(R_CODE) + 0.1, C4["code"] + 0.145)
            via2(at(R_CODE), C4["code"])
            label(M3, "DRIVE", at(R_CODE), bottom + 0.2)
            output = "enb"
        else:
            gate, p_drain, n_drain = inverter(U_BUFB, ENABLE_SIZES["ec"], ENABLE_SIZES["ed"],
                                              C4["a"], C3["out"], c5[1])
            output = "en"
        track(C3["out"], [p_drain, at(R_A)])
        track(c5[1], [n_drain, at(R_A)])
        riser(at(R_A), C1["en"] if output == "en" else C1["enb"], c5[1])
        for y in (C3["out"], c5[1], C1[output]):
            via2(at(R_A), y)
        if output == "en":
            via2(at(R_A), C4["en"])
            row_taps["en"].append(at(R_A))
            row_taps["en_lower"].append(at(R_A))
            return gate
        via2(at(R_A), C4["a"])
        row_taps["enb"].append(at(R_A))
        return at(R_A)

    if side < 0:
        # code buffer: two inverters to dacNp, which also crosses to the N column
        wpa, wna, wp, wn = BUFFER_SIZES[k]
        gate_a, p_a, n_a = inverter(U_BUFA, wpa, wna, C4["code"], C3["a"], c5[0])
        gate_b, p_b, n_b = inverter(U_BUFB, wp, wn, C4["a"], C3["out"], c5[1])
        track(C4["code"], [gate_a, at(R_CODE)])
        box(M3, at(R_CODE) - 0.1, bottom, at(R_CODE) + 0.1, C4["code"] + 0.145)
        via2(at(R_CODE), C4["code"])
        label(M3, f"DAC{k - 1}", at(R_CODE), bottom + 0.2)
        track(C3["a"], [p_a, at(R_A)])
        track(c5[0], [n_a, at(R_A)])
        track(C4["a"], [gate_b, at(R_A)])
        riser(at(R_A), C3["a"], c5[0])
        for y in (C3["a"], C4["a"], c5[0]):
            via2(at(R_A), y)
        track(C3["out"], [p_b, at(R_D)])
        track(c5[1], [n_b, at(R_D)])
        riser(at(R_D), C1["d"], c5[1])
        for y in (C1["d"], C3["out"], CROSSING[k], c5[1]):
            via2(at(R_D), y)
        crossing_x = [pa_gate, at(R_D)]
    else:
        # the complement's inverter, fed from the P column over the crossing track
        wp, wn = BUFFER_SIZES[k][2:]
        gate_c, p_c, n_c = inverter(U_BUFB, wp, wn, CROSSING[k], C3["out"], c5[1])
        crossing_x = [gate_c]
        track(C4["d"], [pa_gate, at(R_D)])
        if data == f"dacb{k - 1}":
            track(C3["out"], [p_c, at(R_D)])
            track(c5[1], [n_c, at(R_D)])
            riser(at(R_D), C1["d"], c5[1])
            for y in (C1["d"], C3["out"], C4["d"], c5[1]):
                via2(at(R_D), y)
        else:
            # the slice reads the P side's code from the crossing track, and the
            # complement only loads its own wires
            riser(at(R_D), C1["d"], C4["d"])
            for y in (C1["d"], C4["d"], CROSSING[k]):
                via2(at(R_D), y)
            crossing_x.append(at(R_D))
            track(C3["out"], [p_c, at(R_A)])
            track(c5[1], [n_c, at(R_A)])
            riser(at(R_A), C3["out"], c5[1])
            for y in (C3["out"], c5[1]):
                via2(at(R_A), y)
    return crossing_x


crossings = {k: [] for k in range(1, 9)}
enable_gates = []

# data input of the N bit-6 slice, as XN6 has it in the netlist
N_BIT6_INPUT = "dacb6"

for side in (-1, 1):
    for k in range(SLICES):
        data = f"dac{k - 1}p" if side < 0 else f"dacb{k - 1}"
        if side > 0 and k == 7:
            data = N_BIT6_INPUT
        result = column(k, side, data)
        if k == 0:
            enable_gates.append(result)
        else:
            crossings[k] += result
        name = ("BOTP" if side < 0 else "BOTN") + ("D" if k == 0 else str(k - 1))
        label(M3, name, side * (4 + PITCH * k), -0.2)

# enables and crossings along the row
track(C4["a"], enable_gates)
track(C1["en"], row_taps["en"])
track(C1["enb"], row_taps["enb"])
track(C4["en"], row_taps["en_lower"])
for k, xs in crossings.items():
    track(CROSSING[k], xs)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
