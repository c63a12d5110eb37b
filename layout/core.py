"""hak24e_core drawn from the kit's PCells: bias, buffer and output switch with their capacitors."""

import math
import os
import sys

import klayout.db as db

OUTPUT = os.environ.get("CORE_GDS", "build/gds/hak24e_core.gds")

# Devices of cells/bias.sp, cells/buffer.sp and cells/pa_switch.sp (um)
# MOS: kind, w, l, ng, drain, gate, source (bulk is VSS for nmos, VDD for pmos)
MOS = {
    "XDREF": ("nmos", 4, 0.5, 2, "IREF", "IREF", "VSS"),
    "XNA": ("nmos", 8, 0.5, 4, "VBP", "IREF", "VSS"),
    "XPA": ("pmos", 10, 0.13, 2, "VBP", "VBP", "SA"),
    "XPAS": ("pmos", 10, 0.13, 2, "SA", "VSS", "VDD"),
    "XI1P": ("pmos", 2, 0.13, 1, "ENB", "EN_PA", "VDD"),
    "XI1N": ("nmos", 1, 0.13, 1, "ENB", "EN_PA", "VSS"),
    "XI2P": ("pmos", 4, 0.13, 2, "VCAS", "ENB", "VDD"),
    "XI2N": ("nmos", 2, 0.13, 1, "VCAS", "ENB", "VSS"),
    "XPB": ("pmos", 10, 0.13, 2, "VBN", "VBP", "SB"),
    "XPBS": ("pmos", 10, 0.13, 2, "SB", "ENB", "VDD"),
    "XDB": ("nmos", 1, 0.13, 1, "VBN", "VBN", "VSS"),
    "XDBOFF": ("nmos", 1, 0.13, 1, "VBN", "ENB", "VSS"),
    "XPC": ("pmos", 2.5, 0.13, 1, "VSW", "VBP", "SCS"),
    "XPCS": ("pmos", 2.5, 0.13, 1, "SCS", "ENB", "VDD"),
    "XDC": ("nmos", 1.5, 0.13, 1, "VSW", "VSW", "VSS"),
    "XDCOFF": ("nmos", 2, 0.13, 1, "VSW", "ENB", "VSS"),
    "XM1": ("nmos", 80, 0.13, 40, "MID", "ING", "VSS"),
    "XM2": ("nmos", 160, 0.13, 40, "BUFD", "VCAS", "MID"),
    "XM1D": ("nmos", 80, 0.13, 40, "VSS", "INGD", "VSS"),
    "XSW": ("nmos", 200, 0.13, 40, "DRAIN", "GATE", "VSS"),
}
# rppd: w, l, first terminal, second terminal
RES = {
    "XRIN": (0.5, 9.5, "VBN", "ING"),
    "XRIND": (0.5, 9.5, "VBN", "INGD"),
    "XRGS": (80, 0.2, "SWG", "GATE"),
    "XRG": (0.5, 3.7, "VSW", "SWG"),
}
# cmim: w, l, top plate, bottom plate
CAP = {
    "XCIN": (10, 10, "TANKP", "ING"),
    "XCIND": (10, 10, "TANKN", "INGD"),
    "XCCAS": (26, 26, "VCAS", "VSS"),
    "XCC": (36.5, 36.5, "BUFD", "SWG"),
    "XCDEC": (36.5, 36.5, "VDD", "VSS"),
    "XCN": (26, 26, "NEUT", "DRAIN"),
    "XCSH": (12, 12, "DRAIN", "VSS"),
}

# Bias rows, left to right. A name with a suffix is one unit of a device split into
# equal parallel parts, and DUMMY is a shorted device that LVS drops.
BIAS_NMOS_ROW = ["DUMMY", "XNA.1", "XDREF", "XNA.2", "DUMMY",
                 "XI1N", "XI2N", "XDBOFF", "XDB", "XDC", "XDCOFF"]
BIAS_PMOS_ROW = ["DUMMY", "XPA.1", "XPB.1", "XPC", "XPB.2", "XPA.2", "DUMMY",
                 "XPAS", "XPBS", "XPCS", "XI1P", "XI2P"]
BIAS_LEFT = ["IREF", "EN_PA", "VBP"]
BIAS_RIGHT = ["VBN", "VCAS", "VSW"]

# Layers
ACTIV, GATPOLY, CONT, NSD, M1, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0)
NWELL, VIA1, M2, VIA2, M3, VIA3 = (31, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0)
M4, VIA4, M5, TOPVIA1, TM1 = (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
CUTS = {M1: (VIA1, 0.19, 0.29, 0.05), M2: (VIA2, 0.19, 0.29, 0.05), M3: (VIA3, 0.19, 0.29, 0.05),
        M4: (VIA4, 0.19, 0.29, 0.05), M5: (TOPVIA1, 0.42, 0.42, 0.42)}
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2), TM1: (126, 2)}
GRID = 0.005
RPPD_MIN_L = 0.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("hak24e_core")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(*layer)).insert(box)
    return box


def cuts(layer, x0, y0, x1, y1, size, space, margin, margin_x=None):
    """An array of square cuts centred in a box, inset by margin (margin_x across, if given)."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    if margin_x is not None:
        x0, x1 = x0 + margin_x - margin, x1 - margin_x + margin
    pitch = size + space
    columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1 or x1 - x0 < size + 2 * margin - 1e-6 or y1 - y0 < size + 2 * margin - 1e-6:
        sys.exit(f"core.py: no room for a cut of {layer} in ({x0}, {y0}; {x1}, {y1})")
    # Arrays of more than three by three need the wider spacing, smaller ones take the narrow one.
    if columns <= 3 or rows <= 3:
        space = min(space, 0.22) if size < 0.4 else space
        pitch = size + space
        columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1
        if columns > 3 and rows > 3:
            pitch = size + 0.29
            columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1
            rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1
    left = math.ceil(((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2) / GRID - 1e-6) * GRID
    bottom = math.ceil(((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2) / GRID - 1e-6) * GRID
    for i in range(columns):
        for j in range(rows):
            x = snap(left + i * pitch)
            y = snap(bottom + j * pitch)
            rect(layer, x, y, x + size, y + size)


def via(x0, y0, x1, y1, lower, upper):
    """Metal on every level from lower to upper over the box, with the cuts between."""
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        rect(metal, x0, y0, x1, y1)
    for metal in METALS[first:last]:
        layer, size, space, margin = CUTS[metal]
        cuts(layer, x0, y0, x1, y1, size, space, margin)


def label(layer, text, x, y, width=0.4):
    rect(layer, x - width / 2, y - width / 2, x + width / 2, y + width / 2)
    pin = layout.layer(*PIN[layer])
    top.shapes(pin).insert(db.DBox(x - width / 2, y - width / 2, x + width / 2, y + width / 2))
    top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def um(value):
    return f"{value:g}u"


# Transistors

class Mos:
    """One PCell transistor with a gate strap and Metal2 straps on its source and drain bands.

    Strip k of the PCell's source/drain strips is a source for even k and a drain for odd k.
    bands lists the terminals of the horizontal bands from bottom to top; gates is "top",
    "bottom" or "both".
    """

    def __init__(self, kind, w, l, ng, x, y, bands=("S", "D"), gates="top"):
        self.y = y
        self.wf = w / ng
        pitch = l + 0.38
        cell = layout.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "ng": str(ng)})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        self.strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.gate_x = [x + 0.34 + k * pitch + l / 2 for k in range(ng)]
        self.x0, self.x1 = x, x + 0.3 + ng * pitch
        self.straps = {"S": [], "D": []}
        self.gate_straps = []

        gap = 0.3
        height = (self.wf - gap * (len(bands) - 1)) / len(bands)
        for index, terminal in enumerate(bands):
            b0 = y + index * (height + gap)
            b1 = b0 + height
            strips = [s for k, s in enumerate(self.strips) if (k % 2 == 0) == (terminal == "S")]
            for s in strips:
                rect(M1, s - 0.13, b0, s + 0.13, b1)
                cuts(VIA1, s - 0.13, b0, s + 0.13, b1, 0.19, 0.22, 0.05, margin_x=0.035)
            pad = 0.15 if len(strips) > 1 else 0.22
            self.straps[terminal].append(rect(M2, strips[0] - pad, b0, strips[-1] + pad, b1))

        sides = {"top": [1], "bottom": [-1], "both": [1, -1]}[gates]
        for side in sides:
            edge = y + self.wf if side > 0 else y
            g0 = min(self.gate_x[0] - l / 2, self.gate_x[0] - 0.15)
            g1 = max(self.gate_x[-1] + l / 2, self.gate_x[-1] + 0.15)
            rect(GATPOLY, g0, edge + side * 0.1, g1, edge + side * 0.62)
            for gx in self.gate_x:
                rect(CONT, gx - 0.08, edge + side * 0.32, gx + 0.08, edge + side * 0.48)
            s0 = min(self.gate_x[0] - 0.13, self.gate_x[-1] - 0.3)
            s1 = max(self.gate_x[-1] + 0.13, self.gate_x[0] + 0.3)
            rect(M1, s0, edge + side * 0.27, s1, edge + side * 0.62)
            cuts(VIA1, s0, edge + side * 0.27, s1, edge + side * 0.62, 0.19, 0.22, 0.05)
            self.gate_straps.append(rect(M2, s0, edge + side * 0.27, s1, edge + side * 0.62))

    @property
    def top(self):
        return self.y + self.wf + 0.62

    @property
    def bottom(self):
        return self.y - 0.62


def mos(name, x, y, split=1, **options):
    kind, w, l, ng, *_ = MOS[name]
    return Mos(kind, w / split, l, ng // split, x, y, **options)


def mos_width(name, split=1):
    kind, w, l, ng, *_ = MOS[name]
    return 0.3 + (ng // split) * (l + 0.38)


def ptap(x0, y0, x1, y1):
    """Substrate tie: p+ Activ with a contact row, Metal1 and Metal2 over it."""
    rect(ACTIV, x0, y0, x1, y1)
    rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    cuts(CONT, x0, y0, x1, y1, 0.16, 0.18, 0.07)
    rect(M1, x0, y0, x1, y1)
    cuts(VIA1, x0, y0, x1, y1, 0.19, 0.22, 0.05)
    rect(M2, x0, y0, x1, y1)


def ntap(x0, y0, x1, y1):
    """NWell tie: n+ Activ inside the well, with Metal1 and Metal2 over it."""
    rect(ACTIV, x0, y0, x1, y1)
    cuts(CONT, x0, y0, x1, y1, 0.16, 0.18, 0.07)
    rect(M1, x0, y0, x1, y1)
    cuts(VIA1, x0, y0, x1, y1, 0.19, 0.22, 0.05)
    rect(M2, x0, y0, x1, y1)


# Passives

class Cap:
    """A cmim PCell. The top plate is TopMetal1 and the bottom plate Metal5, which reaches
    0.6 um past the MIM on every side."""

    def __init__(self, name, x, y):
        w, l, _, _ = CAP[name]
        cell = layout.create_cell("cmim", "SG13_dev", {"w": um(w), "l": um(l)})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x + 0.6, y + 0.6))))
        self.x0, self.y0 = x, y
        self.x1, self.y1 = x + w + 1.2, y + l + 1.2
        self.mim = (x + 0.6, y + 0.6, x + 0.6 + w, y + 0.6 + l)


def cap_size(name):
    w, l, *_ = CAP[name]
    return w + 1.2, l + 1.2


class Res:
    """An rppd PCell with its lower left corner at (x, y), upright or turned a quarter.

    heads holds the two Metal1 heads: bottom and top when upright, left and right when turned.
    """

    def __init__(self, name, x, y, turned=False, split=1):
        w, l, self.first, self.second = RES[name]
        w = w / split
        cell = layout.create_cell("rppd", "SG13_dev", {"w": um(w), "l": um(l), "b": "0"})
        if turned:
            trans = db.DTrans(db.DTrans.R90, db.DVector(x + l + 0.61, y + 0.2))
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
            self.heads = (rect(M1, x + 0.18, y + 0.22, x + 0.48, y + w + 0.18),
                          rect(M1, x + l + 0.74, y + 0.22, x + l + 1.04, y + w + 0.18))
            self.x1, self.y1 = x + l + 1.22, y + w + 0.4
        else:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x + 0.2, y + 0.61))))
            self.heads = (rect(M1, x + 0.22, y + 0.18, x + w + 0.18, y + 0.48),
                          rect(M1, x + 0.22, y + l + 0.74, x + w + 0.18, y + l + 1.04))
            self.x1, self.y1 = x + w + 0.4, y + l + 1.22


def tap(x, y, lower=M2, upper=M3):
    """A single cut stack centred on (x, y)."""
    via(x - 0.145, y - 0.145, x + 0.145, y + 0.145, lower, upper)


def vertical(x, y0, y1, layer=M3, width=0.28):
    rect(layer, x - width / 2, min(y0, y1) - 0.145, x + width / 2, max(y0, y1) + 0.145)


def units(row):
    """Each entry of a row with its device, its split count and, for a dummy, the device it copies."""
    placed = []
    for index, entry in enumerate(row):
        if entry == "DUMMY":
            neighbour = row[index + 1] if index + 1 < len(row) and row[index + 1] != "DUMMY" else row[index - 1]
            name = neighbour.split(".")[0]
            dummy = True
        else:
            name, dummy = entry.split(".")[0], False
        split = sum(1 for other in row if other.split(".")[0] == name)
        placed.append((name, split, dummy))
    return placed


# Bias block

def bias_block(x, y):
    """PMOS row on the left, NMOS row on the right, both above one Metal2 channel.

    Each row has its rail above it (ntap for VDD, ptap for VSS). Sources on the rail run
    straight up to it in Metal2, every other terminal drops a Metal3 wire to its net's track.
    """
    rows = [(BIAS_PMOS_ROW, "pmos", "VDD"), (BIAS_NMOS_ROW, "nmos", "VSS")]

    # one channel track for every net that is not the row's own rail, VSS last
    nets = []
    for row, _, rail in rows:
        for name, _, dummy in units(row):
            for net in ([] if dummy else MOS[name][4:7]):
                if net != rail and net not in nets:
                    nets.append(net)
    nets = [net for net in nets if net != "VSS"] + ["VSS"]
    pitch = 0.6
    tracks = {net: y + 0.3 + i * pitch for i, net in enumerate(nets)}
    y_dev = y + len(nets) * pitch + 1.4
    tallest = max(MOS[name][1] / MOS[name][3] for row, _, _ in rows for name, _, _ in units(row))
    y_rail = y_dev + tallest + 0.6
    taps = {net: [] for net in nets}

    cursor = x + 2.0
    spans = {}
    for row, kind, rail in rows:
        start = cursor
        for name, split, dummy in units(row):
            device = mos(name, cursor + 0.6, y_dev, split=split, bands=("D", "S"), gates="bottom")
            if dummy:
                drain = gate = source = rail
            else:
                _, _, _, _, drain, gate, source = MOS[name]

            # gate strap reaches left for its tap
            strap = device.gate_straps[0]
            rect(M2, device.x0 - 0.6, strap.bottom, strap.right, strap.top)
            terminals = [(device.x0 - 0.45, strap.center().y, gate),
                         (device.strips[1], device.straps["D"][0].center().y, drain)]
            source_strap = device.straps["S"][0]
            if source == rail:
                rect(M2, source_strap.left, source_strap.bottom, source_strap.right, y_rail)
            else:
                terminals.append((device.strips[0], source_strap.center().y, source))

            for tx, ty, net in terminals:
                tap(tx, ty)
                if net == rail:
                    vertical(tx, ty, y_rail + 0.3)
                    tap(tx, y_rail + 0.3)
                else:
                    vertical(tx, ty, tracks[net])
                    tap(tx, tracks[net])
                    taps[net].append(tx)
            cursor = device.x1 + 0.6
        spans[kind] = (start, cursor)
        if kind == "pmos":
            ntap(start, y_rail, cursor, y_rail + 0.6)
            rect(NWELL, start - 0.4, y_dev - 1.0, cursor + 0.4, y_rail + 1.0)
            cursor += 3.0
        else:
            ptap(start, y_rail, cursor, y_rail + 0.6)
    right = cursor

    # the channel's VSS track joins the VSS rail past the NMOS row's end
    taps["VSS"].append(right + 0.4)
    vertical(right + 0.4, tracks["VSS"], y_rail + 0.3)
    tap(right + 0.4, tracks["VSS"])
    tap(right + 0.4, y_rail + 0.3)
    rect(M2, right - 0.5, y_rail, right + 0.7, y_rail + 0.6)

    for net, y_track in tracks.items():
        xs = taps[net]
        left = x if net in BIAS_LEFT else min(xs) - 0.3
        end = right + 1.0 if net in BIAS_RIGHT else max(xs) + 0.3
        rect(M2, left, y_track - 0.15, end, y_track + 0.15)
    return {"tracks": tracks, "right": right + 1.0, "top": y_rail + 1.0, "rail": y_rail,
            "pmos": spans["pmos"], "nmos": spans["nmos"]}


# Floorplan

bias = bias_block(0, 0)
spine = (bias["top"] + 0.4, bias["top"] + 1.6)
rect(M2, bias["nmos"][0], bias["rail"], bias["nmos"][1], spine[1])
via(bias["nmos"][0], spine[0], bias["nmos"][1], spine[1], M2, M3)

cin_w, cin_h = cap_size("XCIN")
axis = spine[1] + 16.0
x_res = cin_w + 1.6
x_buf = x_res + 2.7
row = mos_width("XM1")

# Buffer: input device and its dummy mirrored about the axis, cascode above

ptap(x_buf - 0.5, axis - 0.3, x_buf + row + 0.5, axis + 0.3)
m1 = mos("XM1", x_buf, axis + 0.85, bands=("S", "D"), gates="top")
m1d = mos("XM1D", x_buf, axis - 0.85 - MOS["XM1D"][1] / MOS["XM1D"][3], bands=("D", "S"), gates="bottom")
m2 = mos("XM2", x_buf, m1.top + 0.6, bands=("S", "D"), gates="top")
for strap in (m1.straps["S"][0], m1d.straps["S"][0]):
    rect(M2, strap.left, strap.bottom, strap.right, axis)

# MID between the input drain and the cascode source
middle = m1.straps["D"][0], m2.straps["S"][0]
for strap in middle:
    via(strap.left, strap.bottom, strap.right, strap.top, M2, M3)
rect(M3, middle[0].left, middle[0].bottom, middle[0].right, middle[1].top)

# dummy drain and source to VSS, and on to the VSS riser left of the rows
dummy = m1d.straps["D"][0], m1d.straps["S"][0]
for strap in dummy:
    via(strap.left, strap.bottom, strap.right, strap.top, M2, M3)
riser = (x_buf - 1.3, x_buf - 0.6)
rect(M3, riser[0], dummy[0].bottom, dummy[0].right, dummy[1].top)

# input coupling and gate feed, ING above the axis and INGD below
cin = Cap("XCIN", 0, axis + 1.0)
cind = Cap("XCIND", 0, axis - 1.0 - cin_h)
gate_feeds = []
for device, capacitor, name, side in ((m1, cin, "XRIN", 1), (m1d, cind, "XRIND", -1)):
    strap = device.gate_straps[0]
    rect(M2, capacitor.x1 + 0.3, strap.bottom, strap.right, strap.top)
    middle_y = strap.center().y
    rect(M5, capacitor.x1 - 1.0, middle_y - 0.6, capacitor.x1 + 1.3, middle_y + 0.6)
    via(capacitor.x1 + 0.3, middle_y - 0.6, capacitor.x1 + 1.3, middle_y + 0.6, M2, M5)
    _, length, _, _ = RES[name]
    if side > 0:
        resistor = Res(name, x_res, strap.bottom - 0.17)
        near, far = resistor.heads
    else:
        resistor = Res(name, x_res, strap.top + 0.17 - length - 1.22)
        far, near = resistor.heads
    cuts(VIA1, near.left, near.bottom, near.right, near.top, 0.19, 0.22, 0.05)
    gate_feeds.append(far)

# VBN riser along the resistors
vbn_x = x_res + 0.45
for head in gate_feeds:
    via(head.left - 0.02, head.bottom, head.right + 0.02, head.top, M1, M4)
rect(M4, vbn_x - 0.25, gate_feeds[1].bottom, vbn_x + 0.25, gate_feeds[0].top)

# Coupling capacitor and BUFD on TopMetal1
_, cc_h = cap_size("XCC")
x_cc = m1.x1 + 2.5
bufd = m2.straps["D"][0]
cc = Cap("XCC", x_cc, bufd.center().y - cc_h / 2)
via(bufd.left, bufd.bottom, bufd.right, bufd.top, M2, TM1)
rect(TM1, bufd.left, bufd.bottom, x_cc + 1.5, bufd.top)
label(TM1, "BUFD", x_cc - 1.0, bufd.center().y)

# VCAS from the cascode gate strap to the bias and the bypass
vcas = m2.gate_straps[0]
rect(M2, vcas.left, vcas.bottom, m2.x1 + 1.4, vcas.top)
via(m2.x1 + 0.8, vcas.bottom, m2.x1 + 1.4, vcas.top, M2, M4)

# Bias outputs leave the channel on Metal4
exits = {}
for index, net in enumerate(BIAS_RIGHT):
    x = bias["right"] + 0.6 + index * 0.9
    y_track = bias["tracks"][net]
    rect(M2, bias["right"] - 1.0, y_track - 0.15, x + 0.3, y_track + 0.15)
    via(x - 0.3, y_track - 0.15, x + 0.3, y_track + 0.15, M2, M4)
    exits[net] = x

vbn_y = spine[1] + 1.0
rect(M4, exits["VBN"] - 0.3, bias["tracks"]["VBN"], exits["VBN"] + 0.3, vbn_y + 0.3)
rect(M4, vbn_x - 0.25, vbn_y - 0.3, exits["VBN"] + 0.3, vbn_y + 0.3)
rect(M4, vbn_x - 0.25, vbn_y - 0.3, vbn_x + 0.25, gate_feeds[1].top)

ccas = Cap("XCCAS", x_cc, cc.y1 + 1.8)
island = (ccas.x1 + 1.0, ccas.y0 + 0.6)
rect(M4, exits["VCAS"] - 0.3, bias["tracks"]["VCAS"], exits["VCAS"] + 0.3, island[1] + 0.85)
rect(M4, m2.x1 + 0.8, vcas.bottom, exits["VCAS"] + 0.3, vcas.top)
rect(M4, exits["VCAS"] - 0.3, island[1] + 0.2, island[0] + 1.7, island[1] + 1.5)
via(island[0], island[1], island[0] + 1.7, island[1] + 1.7, M4, TM1)
rect(TM1, ccas.mim[2] - 2.0, island[1], island[0] + 1.7, island[1] + 1.7)

# Decoupling: VDD top plate, VSS bottom plate
cdec = Cap("XCDEC", 0, cin.y1 + 1.5)
vdd_x = (-2.8, -0.8)
rect(M2, 0.0, bias["rail"], bias["pmos"][0], bias["rail"] + 0.6)
via(0.0, bias["rail"], 1.4, bias["rail"] + 0.6, M2, M4)
rect(M4, vdd_x[0], bias["rail"], 1.4, bias["rail"] + 0.6)
rect(M4, vdd_x[0], bias["rail"], vdd_x[1], cdec.y0 + 3.0)
via(vdd_x[0], cdec.y0 + 1.0, vdd_x[1], cdec.y0 + 3.0, M4, TM1)
rect(TM1, vdd_x[0], cdec.y0 + 1.0, cdec.mim[0] + 2.0, cdec.y0 + 3.0)
label(M4, "VDD", (vdd_x[0] + vdd_x[1]) / 2, bias["rail"] + 2.0)
rect(M5, riser[0], cdec.y0 - 1.2, riser[1] + 1.0, cdec.y0 + 0.6)
via(riser[0], cdec.y0 - 1.2, riser[1] + 1.0, cdec.y0 - 0.1, M3, M5)
rect(M3, riser[0], spine[0], riser[1], cdec.y0 - 0.1)
rect(M5, cdec.x1 - 0.6, ccas.y0 + 2.0, ccas.x0 + 0.6, ccas.y0 + 4.0)

# Output switch: source bands top and bottom, drain band between, gate straps on both sides

sw_w, sw_l, sw_ng = MOS["XSW"][1:4]
finger = sw_w / sw_ng
x_sw = cc.x1 + 4.0
rgs_w, rgs_l, _, _ = RES["XRGS"]
parts = 2 * math.ceil(rgs_w / (2 * mos_width("XSW")))
# the PCell never draws an rppd shorter than its minimum, whatever the table says
height = max(rgs_l, RPPD_MIN_L) + 1.22
stack_height = parts // 2 * (height + 0.4)
below = 0.62 + 0.5 + stack_height + 1.9 + 1.2 + cap_size("XCSH")[1] + 1.4
y_sw = max(axis + 5.5, spine[1] + 0.5 + below)
sw = mos("XSW", x_sw, y_sw, bands=("S", "D", "S"), gates="both")
x0, x1 = sw.x0, sw.x1

# source straps joined round the row ends into a ring
for strap in sw.straps["S"]:
    rect(M2, x0 - 1.0, strap.bottom, x1 + 1.0, strap.top)
rect(M2, x0 - 1.0, y_sw, x0 - 0.4, y_sw + finger)
rect(M2, x1 + 0.4, y_sw, x1 + 1.0, y_sw + finger)

# source strap to VSS
source = sw.straps["S"][0]
via(source.left, source.bottom, source.right, source.top, M2, M3)

# drain up to TopMetal1
drain = sw.straps["D"][0]
via(drain.left, drain.bottom, drain.right, drain.top, M2, M4)
via(x0, y_sw, x1, y_sw + finger, M4, TM1)
rect(M4, x0 - 0.5, y_sw, x1 + 0.5, y_sw + finger)
rect(TM1, x0 - 0.5, y_sw, x1 + 1.0, y_sw + finger)

# gate resistor in equal parts stacked above and below the row; the heads alternate
# GATE, SWG, SWG, GATE, ... away from the gate strap
part_w = rgs_w / parts
x_part = (x0 + x1) / 2 - (part_w + 0.4) / 2
joins = {"GATE": [], "SWG": []}
for side, strap in ((1, sw.gate_straps[0]), (-1, sw.gate_straps[1])):
    stack = []
    for index in range(parts // 2):
        if side > 0:
            y_part = strap.top + 0.5 + index * (height + 0.4)
        else:
            y_part = strap.bottom - 0.5 - height - index * (height + 0.4)
        heads = Res("XRGS", x_part, y_part, split=parts).heads
        stack.append(heads if side > 0 else heads[::-1])
    near = stack[0][0]
    rect(M1, near.left, min(strap.bottom, near.bottom), near.right, max(strap.top, near.top))
    for index, (_, outer) in enumerate(stack):
        net = "SWG" if index % 2 == 0 else "GATE"
        if index + 1 < len(stack):
            inner = stack[index + 1][0]
            outer = rect(M1, outer.left, min(outer.bottom, inner.bottom), outer.right, max(outer.top, inner.top))
        joins[net].append(outer)

# GATE bar past the row's right end
bar = (x1 + 1.5, x1 + 2.1)
for head in joins["GATE"]:
    rect(M1, head.left, head.bottom, bar[1], head.top)
    via(bar[0], head.bottom, bar[1], head.top, M1, M3)
for strap in sw.gate_straps:
    rect(M2, strap.left, strap.bottom, bar[1], strap.top)
    via(bar[0], strap.bottom, bar[1], strap.top, M2, M3)
gate_span = [b.bottom for b in joins["GATE"]] + [b.top for b in joins["GATE"]] + [y_sw - 0.62, y_sw + finger + 0.62]
rect(M3, bar[0], min(gate_span), bar[1], max(gate_span))

# SWG from the coupling capacitor's bottom plate
swg_heads = joins["SWG"]
for head in swg_heads:
    rect(M1, x0 - 3.4, head.bottom, head.right, head.top)
    via(x0 - 2.4, head.bottom, x0 - 1.4, head.top, M1, M5)
swg = rect(M5, cc.x1 - 0.6, min(b.bottom for b in swg_heads), x0 - 1.4, max(b.top for b in swg_heads))
label(M5, "SWG", (cc.x1 + x0 - 1.4) / 2, (swg.bottom + swg.top) / 2)

# substrate tie and the VSS strip down to the spine
low = y_sw - 0.62 - 0.5 - stack_height
tie = (low - 1.6, low - 1.0)
ptap(x0, tie[0], x1, tie[1])
via(x0, tie[0], x1, tie[1], M2, M3)
# narrower than 10 um, so it keeps the ordinary spacing to the drain band
centre = (x0 + x1) / 2
rect(M3, centre - 4.5, spine[0], centre + 4.5, source.top)
rect(M3, riser[0], spine[0], x1, spine[1])
label(M3, "VSS", riser[0] + 0.35, (spine[0] + spine[1]) / 2)

# switch-gate bias resistor from VSW, hung below the lowest SWG join
_, rg_l, _, _ = RES["XRG"]
lowest = min(swg_heads, key=lambda box: box.bottom)
rg = Res("XRG", x0 - 3.4, lowest.bottom + 0.01 - rg_l - 0.74)
rect(M1, rg.heads[1].left, rg.heads[1].bottom, x0 - 2.4, lowest.top)
vsw = rg.heads[0]
via(vsw.left - 0.02, vsw.bottom, vsw.right + 0.02, vsw.top, M1, M4)
rect(M4, exits["VSW"] - 0.3, bias["tracks"]["VSW"], exits["VSW"] + 0.3, vsw.top)
rect(M4, exits["VSW"] - 0.3, vsw.bottom, vsw.right + 0.02, vsw.top)

# shunt capacitor under the switch, neutralization capacitor beside it
csh_w, csh_h = cap_size("XCSH")
csh = Cap("XCSH", (x0 + x1) / 2 - csh_w / 2, tie[0] - 1.2 - csh_h)
rect(M5, csh.x0, csh.y0 - 1.4, csh.x1, csh.y0 + 0.6)
via(csh.x0 + 1.0, csh.y0 - 1.4, csh.x1 - 1.0, csh.y0 - 0.2, M3, M5)
rect(TM1, (x0 + x1) / 2 - 2.0, csh.mim[3] - 3.0, (x0 + x1) / 2 + 2.0, y_sw + finger)

cn = Cap("XCN", x1 + 3.0, y_sw - 3.0)
rect(M5, x1, y_sw, cn.x0 + 0.6, y_sw + finger)
label(M5, "DRAIN", x1 + 2.3, y_sw + finger / 2)
label(TM1, "NEUT", (cn.mim[0] + cn.mim[2]) / 2, (cn.mim[1] + cn.mim[3]) / 2)

# Ports of the bias channel and the tank inputs
for net in BIAS_LEFT:
    label(M2, net, 0.3, bias["tracks"][net], width=0.3)
label(TM1, "TANKP", (cin.mim[0] + cin.mim[2]) / 2, (cin.mim[1] + cin.mim[3]) / 2)
label(TM1, "TANKN", (cind.mim[0] + cind.mim[2]) / 2, (cind.mim[1] + cind.mim[3]) / 2)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
