"""Drawing primitives shared by the layout scripts: layers, rectangles, cut arrays and the kit's PCells."""

import math

import klayout.db as db

# Layers
ACTIV, GATPOLY, CONT, NSD, M1, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0)
NWELL, VIA1, M2, VIA2, M3, VIA3 = (31, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0)
M4, VIA4, M5, TOPVIA1, TM1 = (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
TOPVIA2, TM2 = (133, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]
# cut above each metal: layer, size, space, space in large arrays, enclosure
CUTS = {M1: (VIA1, 0.19, 0.22, 0.29, 0.05), M2: (VIA2, 0.19, 0.22, 0.29, 0.05),
        M3: (VIA3, 0.19, 0.22, 0.29, 0.05), M4: (VIA4, 0.19, 0.22, 0.29, 0.05),
        M5: (TOPVIA1, 0.42, 0.42, 0.42, 0.42), TM1: (TOPVIA2, 0.9, 1.06, 1.06, 0.5)}
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2), TM1: (126, 2), TM2: (134, 2)}
GRID = 0.005
RPPD_MIN_L = 0.5

layout = db.Layout()
layout.dbu = 0.001
# the cell that shapes and PCells go into, and the device tables by kind (mos, cmim, rppd, rhigh)
cell = None
TABLES = {}


class LayoutError(Exception):
    """A drawing that cannot be made. KLayout swallows sys.exit in a script and returns 0 with no
    GDS written, so the scripts raise this instead, which makes it print the error and return 1."""


def start(name, **tables):
    """Create the top cell, draw into it from now on, and take the device tables for the helpers."""
    global cell
    cell = layout.create_cell(name)
    TABLES.update(tables)
    return cell


def use(target):
    """Draw into target from now on; returns the cell drawn into before."""
    global cell
    previous, cell = cell, target
    return previous


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layout.layer(*layer)).insert(box)
    return box


def cuts(layer, x0, y0, x1, y1, size, space, margin, margin_x=None, wide_space=None):
    """An array of square cuts centred in a box, inset by margin (margin_x across, if given).

    An array of more than three cuts each way takes wide_space.
    """
    width = abs(x1 - x0) - 2 * (margin if margin_x is None else margin_x)
    height = abs(y1 - y0) - 2 * margin
    if width < size - 1e-6 or height < size - 1e-6:
        raise LayoutError(f"no room for a cut of {layer} in ({x0}, {y0}; {x1}, {y1})")

    def fit(extent, pitch):
        return int((extent - size) / pitch + 1e-6) + 1

    pitch = size + space
    columns, rows = fit(width, pitch), fit(height, pitch)
    if wide_space and columns > 3 and rows > 3:
        pitch = size + wide_space
        columns, rows = fit(width, pitch), fit(height, pitch)
    left = math.ceil(((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2) / GRID - 1e-6) * GRID
    bottom = math.ceil(((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2) / GRID - 1e-6) * GRID
    for i in range(columns):
        for j in range(rows):
            x = snap(left + i * pitch)
            y = snap(bottom + j * pitch)
            rect(layer, x, y, x + size, y + size)


def via(x0, y0, x1, y1, lower, upper):
    """Metal on every level from lower to upper over the box, with the cuts between; returns the box."""
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        box = rect(metal, x0, y0, x1, y1)
    for metal in METALS[first:last]:
        layer, size, space, wide_space, margin = CUTS[metal]
        cuts(layer, x0, y0, x1, y1, size, space, margin, wide_space=wide_space)
    return box


def label(layer, text, x, y, width=0.4):
    rect(layer, x - width / 2, y - width / 2, x + width / 2, y + width / 2)
    pin = layout.layer(*PIN[layer])
    cell.shapes(pin).insert(db.DBox(x - width / 2, y - width / 2, x + width / 2, y + width / 2))
    cell.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def um(value):
    return f"{value:g}u"


def band(strips, b0, b1, finger_top):
    """Metal1 and Via1 on each of the strips between b0 and b1, and the Metal2 strap across them."""
    for s in strips:
        rect(M1, s - 0.13, min(b0, finger_top), s + 0.13, b1)
        cuts(VIA1, s - 0.13, b0, s + 0.13, b1, 0.19, 0.22, 0.05, margin_x=0.035)
    pad = 0.15 if len(strips) > 1 else 0.22
    return rect(M2, strips[0] - pad, b0, strips[-1] + pad, b1)


def gate_strap(gate_x, l, edge, side):
    """Poly, contacts, Metal1, Via1 and a Metal2 strap over the gate ends at edge, outwards in side."""
    g0 = min(gate_x[0] - l / 2, gate_x[0] - 0.15)
    g1 = max(gate_x[-1] + l / 2, gate_x[-1] + 0.15)
    rect(GATPOLY, g0, edge + side * 0.1, g1, edge + side * 0.62)
    for gx in gate_x:
        rect(CONT, gx - 0.08, edge + side * 0.32, gx + 0.08, edge + side * 0.48)
    s0 = min(gate_x[0] - 0.13, gate_x[-1] - 0.3)
    s1 = max(gate_x[-1] + 0.13, gate_x[0] + 0.3)
    rect(M1, s0, edge + side * 0.27, s1, edge + side * 0.62)
    cuts(VIA1, s0, edge + side * 0.27, s1, edge + side * 0.62, 0.19, 0.22, 0.05)
    return rect(M2, s0, edge + side * 0.27, s1, edge + side * 0.62)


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
        pcell = layout.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "ng": str(ng)})
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(x, y))))
        self.strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.gate_x = [x + 0.34 + k * pitch + l / 2 for k in range(ng)]
        self.x0, self.x1 = x, x + 0.3 + ng * pitch
        self.straps = {"S": [], "D": []}
        self.gate_straps = []

        gap = 0.3
        height = (self.wf - gap * (len(bands) - 1)) / len(bands)
        spans = [(y + index * (height + gap), y + index * (height + gap) + height) for index in range(len(bands))]
        self.extent = self.wf + 0.62
        if height < 0.35:
            # A finger too short for two bands keeps the lower band on the active area and
            # moves the upper one above it, where the strips reach it in Metal1.
            if len(bands) != 2 or gates != "bottom":
                raise LayoutError(f"a {w} um {kind} of {ng} fingers is too narrow for its bands")
            spans = [(y, y + self.wf), (y + self.wf + 0.3, y + self.wf + 0.65)]
            self.extent = self.wf + 0.65
        for terminal, (b0, b1) in zip(bands, spans):
            strips = [s for k, s in enumerate(self.strips) if (k % 2 == 0) == (terminal == "S")]
            self.straps[terminal].append(band(strips, b0, b1, y + self.wf))

        sides = {"top": [1], "bottom": [-1], "both": [1, -1]}[gates]
        for side in sides:
            edge = y + self.wf if side > 0 else y
            self.gate_straps.append(gate_strap(self.gate_x, l, edge, side))

    @property
    def top(self):
        return self.y + self.extent

    @property
    def bottom(self):
        return self.y - 0.62


def mos(name, x, y, split=1, **options):
    kind, w, l, ng, *_ = TABLES["mos"][name]
    return Mos(kind, w / split, l, ng // split, x, y, **options)


def mos_width(name, split=1):
    kind, w, l, ng, *_ = TABLES["mos"][name]
    return 0.3 + (ng // split) * (l + 0.38)


def ptap(x0, y0, x1, y1, upper=M2):
    """Substrate tie: p+ Activ with a contact row, Metal1 and, unless upper is M1, Metal2 over it."""
    rect(ACTIV, x0, y0, x1, y1)
    rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    cuts(CONT, x0, y0, x1, y1, 0.16, 0.18, 0.07)
    rect(M1, x0, y0, x1, y1)
    if upper != M1:
        cuts(VIA1, x0, y0, x1, y1, 0.19, 0.22, 0.05)
        rect(M2, x0, y0, x1, y1)


def ntap(x0, y0, x1, y1):
    """NWell tie: n+ Activ inside the well, with Metal1 and Metal2 over it; returns the Metal2 box."""
    rect(ACTIV, x0, y0, x1, y1)
    cuts(CONT, x0, y0, x1, y1, 0.16, 0.18, 0.07)
    rect(M1, x0, y0, x1, y1)
    cuts(VIA1, x0, y0, x1, y1, 0.19, 0.22, 0.05)
    return rect(M2, x0, y0, x1, y1)


# Passives

class Cap:
    """A cmim PCell. The top plate is TopMetal1 and the bottom plate Metal5, which reaches
    0.6 um past the MIM on every side."""

    def __init__(self, name, x, y):
        w, l, _, _ = TABLES["cmim"][name]
        pcell = layout.create_cell("cmim", "SG13_dev", {"w": um(w), "l": um(l)})
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(x + 0.6, y + 0.6))))
        self.x0, self.y0 = x, y
        self.x1, self.y1 = x + w + 1.2, y + l + 1.2
        self.mim = (x + 0.6, y + 0.6, x + 0.6 + w, y + 0.6 + l)
        # the PCell sets the top plate's inset, which depends on the size
        self.plate = pcell.dbbox_per_layer(layout.layer(*TM1)).moved(x + 0.6, y + 0.6)


def cap_size(name):
    w, l, *_ = TABLES["cmim"][name]
    return w + 1.2, l + 1.2


class Res:
    """An upright rppd or rhigh PCell with its lower left corner at (x, y). heads holds its
    bottom and top Metal1 heads."""

    def __init__(self, name, x, y, split=1):
        kind = next(kind for kind in ("rppd", "rhigh") if name in TABLES.get(kind, {}))
        w, l, _, _ = TABLES[kind][name]
        w = w / split
        pcell = layout.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "b": "0"})
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(x + 0.2, y + 0.61))))
        l = max(l, RPPD_MIN_L)
        self.heads = (rect(M1, x + 0.22, y + 0.18, x + w + 0.18, y + 0.48),
                      rect(M1, x + 0.22, y + l + 0.74, x + w + 0.18, y + l + 1.04))
        self.x1, self.y1 = x + w + 0.4, y + l + 1.22


def tap(x, y, lower=M2, upper=M3):
    """A single cut stack centred on (x, y)."""
    via(x - 0.145, y - 0.145, x + 0.145, y + 0.145, lower, upper)


def vertical(x, y0, y1, layer=M3, width=0.28):
    rect(layer, x - width / 2, min(y0, y1) - 0.145, x + width / 2, max(y0, y1) + 0.145)
