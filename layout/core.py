"""hak24e_core drawn from the kit's PCells: bias, buffer and output switch with their capacitors."""

import math
import os
import sys

OUTPUT = os.environ.get("CORE_GDS", "build/gds/hak24e_core.gds")

# Devices of cells/bias.sp, cells/buffer.sp and cells/pa_switch.sp (um)
# MOS: kind, w, l, ng, drain, gate, source (bulk is VSS for nmos, VDD for pmos)
MOS = {
    "XDREF": ("nmos", 1.6, 0.13, 1, "IREF", "IREF", "VSS"),
    "XNA": ("nmos", 4.5, 0.13, 3, "VBP", "IREF", "VSS"),
    "XPA": ("pmos", 20, 0.13, 4, "VBP", "VBP", "SA"),
    "XPAS": ("pmos", 10, 0.13, 2, "SA", "VSS", "VDD"),
    "XI1P": ("pmos", 2, 0.13, 1, "ENB", "EN_PA", "VDD"),
    "XI1N": ("nmos", 1, 0.13, 1, "ENB", "EN_PA", "VSS"),
    "XPRF": ("pmos", 2, 0.13, 1, "IRF", "VSS", "VBN"),
    "XPSE": ("pmos", 15, 0.13, 3, "SB", "ENB", "VDD"),
    "XPSW": ("pmos", 20, 0.13, 4, "VSWD", "VBS", "SB"),
    "XPSD": ("pmos", 5, 0.13, 1, "VBS", "VBS", "SB"),
    "XNSM": ("nmos", 1.12, 0.13, 1, "VBS", "IREF", "VSS"),
    "XNCO": ("nmos", 4, 0.13, 2, "VCAS", "ENB", "VSS"),
    "XNFC": ("nmos", 1.9, 0.13, 1, "FF", "IREF", "VSS"),
    "XNFD": ("nmos", 2, 0.13, 1, "FF", "FF", "VSS"),
    "XNFO": ("nmos", 2, 0.13, 1, "FG", "FF", "FS"),
    "XNFL": ("nmos", 1.2, 0.13, 1, "FS", "IREF", "VSS"),
    "XPFD": ("pmos", 2, 0.13, 1, "FG", "FG", "VDD"),
    "XPFO": ("pmos", 10, 0.13, 5, "VBP", "FG", "VDD"),
    "XDSW": ("nmos", 3.3, 0.13, 3, "VSWD", "VSWD", "VSS"),
    "XNOFF": ("nmos", 1, 0.13, 1, "VSWD", "ENB", "VSS"),
    "XPCS": ("pmos", 6, 0.13, 3, "VCT", "ENB", "VDD"),
    "XNC": ("nmos", 0.5, 0.13, 1, "VCAS", "IREF", "VSS"),
    "XM1": ("nmos", 240, 0.13, 120, "MID", "ING", "VSS"),
    "XM2": ("nmos", 400, 0.13, 120, "BUFD", "VCAS", "MID"),
    "XM1D": ("nmos", 240, 0.13, 120, "VSS", "INGD", "VSS"),
    "XSW": ("nmos", 400, 0.13, 80, "DRAIN", "GATE", "VSS"),
}
# rppd: w, l, first terminal, second terminal
RES = {
    "XRC": (0.5, 1.6, "VCT", "VCAS"),
    "XRSEP": (0.5, 3.7, "IREF", "IRF"),
    "XRSW": (0.5, 3.7, "VSWD", "VSW"),
    "XRIN": (0.5, 9.5, "VBN", "ING"),
    "XRIND": (0.5, 9.5, "VBN", "INGD"),
    "XRGS": (262, 0.5, "SWG", "GATE"),
    "XRG": (1, 0.6, "VSW", "SWG"),
    "XRFF1": (0.5, 4.75, "VDD", "FFR"),
    "XRFF2": (0.5, 4.75, "FFR", "FF"),
    "XRCN": (120, 0.5, "NEUT", "NEUTR"),
}
# cmim: w, l, top plate, bottom plate
CAP = {
    "XCREF": (13.8, 25.5, "IRF", "VSS"),
    "XCBN": (36, 36, "VBN", "VSS"),
    "XCSW": (36, 36, "VSW", "VSS"),
    "XCXN": (7, 7, "MID", "INGD"),
    "XCIN": (10, 10, "TANKP", "ING"),
    "XCIND": (10, 10, "TANKN", "INGD"),
    "XCCAS": (45, 45, "VCAS", "VSS"),
    "XCC": (28, 28, "BUFD", "SWG"),
    "XCDEC": (36.5, 36.5, "VDD", "VSS"),
    "XCN": (26, 26, "NEUTR", "DRAIN"),
    "XCSH": (5.5, 5.5, "DRAIN", "VSS"),
}

# Bias rows, left to right. A name with a suffix is one unit of a device split into
# equal parallel parts, and DUMMY is a shorted device that LVS drops.
BIAS_NMOS_ROW = ["DUMMY", "XNA.1", "XDREF", "XNA.2", "XNA.3", "DUMMY", "XNC", "XI1N", "XNOFF", "XDSW", "XNSM", "XNCO",
                 "XNFC", "XNFD", "XNFO", "XNFL"]
BIAS_PMOS_ROW = ["DUMMY", "XPA.1", "XPSW.1", "XPA.2", "XPSW.2", "DUMMY", "XPSD", "XPAS", "XPSE", "XI1P", "XPRF", "XPCS",
                 "XPFD", "XPFO"]
BIAS_RESISTORS = ["XRC", "XRSEP", "XRSW", "XRFF1", "XRFF2"]
BIAS_LEFT = ["IREF", "EN_PA", "VBP", "VDD"]
BIAS_RIGHT = ["VBN", "VCAS", "VSW", "IRF"]

# Drawing primitives
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F403

start("hak24e_core", mos=MOS, cmim=CAP, rppd=RES)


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
    for name in BIAS_RESISTORS:
        nets += [net for net in RES[name][2:4] if net not in nets]
    nets = [net for net in nets if net != "VSS"] + ["VSS"]
    pitch = 0.6
    tracks = {net: y + 0.3 + i * pitch for i, net in enumerate(nets)}
    y_dev = y + len(nets) * pitch + 1.4
    tallest = max(MOS[name][1] / MOS[name][3] for row, _, _ in rows for name, _, _ in units(row))
    # the upright resistors start 0.6 um under the rows and must clear the rails
    tallest = max([tallest] + [rppd_height(name) - 0.6 for name in BIAS_RESISTORS])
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

    # resistors upright past the rows, each head dropping to its track
    for name in BIAS_RESISTORS:
        resistor = Res(name, cursor, y_dev - 0.6)
        lower, upper = resistor.heads
        rect(M1, upper.left, upper.bottom, upper.right + 0.9, upper.top)
        for (tx, ty), net in zip(((lower.center().x, lower.center().y), (upper.right + 0.6, upper.center().y)),
                                 RES[name][2:4]):
            via(tx - 0.2, ty - 0.2, tx + 0.2, ty + 0.2, M1, M3)
            vertical(tx, ty, tracks[net])
            tap(tx, tracks[net])
            taps[net].append(tx)
        cursor = resistor.x1 + 1.2
    right = cursor

    # the channel's VSS track joins the VSS rail past the NMOS row's end
    taps["VSS"].append(right + 0.4)
    vertical(right + 0.4, tracks["VSS"], y_rail + 0.3)
    tap(right + 0.4, tracks["VSS"])
    tap(right + 0.4, y_rail + 0.3)
    rect(M2, spans["nmos"][1] - 0.5, y_rail, right + 0.7, y_rail + 0.6)

    for net, y_track in tracks.items():
        xs = taps[net]
        left = x if net in BIAS_LEFT else min(xs) - 0.3
        end = right + 1.0 if net in BIAS_RIGHT else max(xs) + 0.3
        rect(M2, left, y_track - 0.15, end, y_track + 0.15)
    return {"tracks": tracks, "right": right + 1.0, "top": y_rail + 1.0, "rail": y_rail,
            "pmos": spans["pmos"], "nmos": spans["nmos"]}




def resistor_stack(name, parts, count, x, y, direction):
    """count of the equal parts of an rppd, stacked from y upwards (direction 1) or downwards (-1).

    The head nearest y is the second terminal and the heads alternate outwards, so neighbouring
    parts share one Metal1 join. Returns the joins by net and the stack's height.
    """
    _, length, first, second = RES[name]
    height = max(length, RPPD_MIN_L) + 1.22
    stack = []
    for index in range(count):
        if direction > 0:
            stack.append(Res(name, x, y + index * (height + 0.4), split=parts).heads)
        else:
            stack.append(Res(name, x, y - height - index * (height + 0.4), split=parts).heads[::-1])
    joins = {first: [], second: [stack[0][0]]}
    for index, (_, far) in enumerate(stack):
        if index + 1 < count:
            near = stack[index + 1][0]
            far = rect(M1, far.left, min(far.bottom, near.bottom), far.right, max(far.top, near.top))
        joins[first if index % 2 == 0 else second].append(far)
    return joins, count * (height + 0.4)


def rppd_height(name):
    return max(RES[name][1], RPPD_MIN_L) + 1.22


# Floorplan

bias = bias_block(0, 0)

# VSS spine in Metal3 along the top of the bias block, fed from the NMOS rail
spine = (bias["top"] + 0.4, bias["top"] + 1.6)
rect(M2, bias["nmos"][0], bias["rail"], bias["nmos"][1], spine[1])
via(bias["nmos"][0], spine[0], bias["nmos"][1], spine[1], M2, M3)

# Bias outputs leave the channel on Metal4. VSW, VCAS and VBN run right on a bus above the
# spine, in that order upwards, so that no riser crosses a line below its own.
bus = {"VSW": spine[1] + 0.8, "VCAS": spine[1] + 1.8, "VBN": spine[1] + 2.8}
exits = {}
for index, net in enumerate(BIAS_RIGHT):
    x = bias["right"] + 0.6 + index * 0.9
    y_track = bias["tracks"][net]
    rect(M2, bias["right"] - 1.0, y_track - 0.15, x + 0.3, y_track + 0.15)
    via(x - 0.3, y_track - 0.15, x + 0.3, y_track + 0.15, M2, M4)
    exits[net] = x
for net, y_bus in bus.items():
    rect(M4, exits[net] - 0.3, bias["tracks"][net], exits[net] + 0.3, y_bus + 0.3)

# reference filter capacitor right of the exits, its top plate on the IRF exit
x_irf = exits["IRF"]
ref_island = (x_irf - 0.3, bias["tracks"]["IRF"] + 1.0)
rect(M4, x_irf - 0.3, bias["tracks"]["IRF"], x_irf + 0.3, ref_island[1] + 1.0)
via(ref_island[0], ref_island[1], ref_island[0] + 1.7, ref_island[1] + 1.7, M4, TM1)
cref = Cap("XCREF", ref_island[0] + 2.0, 0.0)
rect(TM1, ref_island[0], ref_island[1], cref.mim[0] + 2.0, ref_island[1] + 1.7)
rect(M5, cref.x1 - 0.6, min(spine[0], cref.y1 - 1.0), cref.x1 + 1.8, spine[1])
via(cref.x1 + 0.3, spine[0], cref.x1 + 1.8, spine[1], M3, M5)

cin_w, cin_h = cap_size("XCIN")
axis = max(spine[1] + 17.0, cref.y1 + 4.5)
x_res = cin_w + 1.6
row = mos_width("XM1")
# The VCAS riser right of the rows must also clear the bias exits, or it crosses the VBN bus.
x_buf = max(x_res + 2.7, max(exits.values()) + 1.5 - row - 1.1)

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
    if side > 0:
        near, far = Res(name, x_res, strap.bottom - 0.17).heads
    else:
        far, near = Res(name, x_res, strap.top + 0.17 - rppd_height(name)).heads
    cuts(VIA1, near.left, near.bottom, near.right, near.top, 0.19, 0.22, 0.05)
    gate_feeds.append(far)

# VBN riser along the resistors, from the bus up to its bypass above the input capacitor
vbn_x = x_res + 0.45
for head in gate_feeds:
    via(head.left - 0.02, head.bottom, head.right + 0.02, head.top, M1, M4)
cbn = Cap("XCBN", 0, cin.y1 + 3.5)
vbn_island = (vbn_x - 1.2, cbn.y0 - 2.0)
rect(M4, vbn_x - 0.25, bus["VBN"] - 0.3, vbn_x + 0.25, vbn_island[1] + 0.5)
rect(M4, exits["VBN"] - 0.3, bus["VBN"] - 0.3, vbn_x - 0.25, bus["VBN"] + 0.3)
via(vbn_island[0], vbn_island[1], vbn_island[0] + 1.7, vbn_island[1] + 1.7, M4, TM1)
rect(TM1, vbn_island[0], vbn_island[1], vbn_island[0] + 1.7, cbn.mim[1] + 2.0)

# VSS riser from the spine to the bypass's bottom plate
rect(M3, riser[0], spine[0], riser[1], cbn.y0 - 0.1)
rect(M5, riser[0], cbn.y0 - 1.2, riser[1], cbn.y0 + 0.6)
via(riser[0], cbn.y0 - 1.2, riser[1], cbn.y0 - 0.1, M3, M5)

# MID into the dummy input through the cross capacitor right of the rows
x_v = m2.x1 + 1.1
cxn = Cap("XCXN", x_v + 2.0, axis - cap_size("XCXN")[1] / 2)
ingd = m1d.gate_straps[0]
rect(M2, ingd.left, ingd.bottom, cxn.x0 - 0.1, ingd.top)
via(cxn.x0 - 1.0, ingd.center().y - 0.5, cxn.x0 - 0.1, ingd.center().y + 0.5, M2, M5)
rect(M5, cxn.x0 - 1.0, ingd.center().y - 0.5, cxn.x0 + 0.6, ingd.center().y + 0.5)
mid_down = (m1.x1 + 0.45, m1.x1 + 0.85)
mid_island = (cxn.x0 + 1.0, cxn.y0 - 2.0)
rect(M3, middle[0].right - 0.5, middle[0].bottom, mid_down[1], middle[0].top)
rect(M3, mid_down[0], mid_island[1], mid_down[1], middle[0].top)
rect(M3, mid_down[0], mid_island[1], mid_island[0] + 1.7, mid_island[1] + 1.7)
via(mid_island[0], mid_island[1], mid_island[0] + 1.7, mid_island[1] + 1.7, M3, TM1)
rect(TM1, mid_island[0], mid_island[1], mid_island[0] + 1.7, cxn.mim[1] + 2.0)

# Coupling capacitor and BUFD on TopMetal1
_, cc_h = cap_size("XCC")
# clear of the reference filter capacitor, whose bottom plate is VSS
x_cc = max(cxn.x1 + 2.0, cref.x1 + 2.6)
bufd = m2.straps["D"][0]
# its top edge just clears the bridge, so the bypass above it sits low
cc = Cap("XCC", x_cc, bufd.bottom + 2.3 - cc_h)
via(bufd.left, bufd.bottom, bufd.right, bufd.top, M2, TM1)
rect(TM1, bufd.left, bufd.bottom, x_cc + 1.5, max(bufd.top, bufd.bottom + 1.7))
label(TM1, "BUFD", x_cc - 1.0, bufd.center().y)

# VCAS: bus, then up past the cascode gate strap to the bypass above the coupling capacitor
vcas = m2.gate_straps[0]
rect(M2, vcas.left, vcas.bottom, x_v + 0.3, vcas.top)
via(x_v - 0.3, vcas.bottom, x_v + 0.3, vcas.top, M2, M4)
rect(M4, exits["VCAS"] - 0.3, bus["VCAS"] - 0.3, x_v + 0.3, bus["VCAS"] + 0.3)
vcas_island = (x_v - 0.85, cc.y1 + 1.2)
rect(M4, x_v - 0.3, bus["VCAS"] - 0.3, x_v + 0.3, vcas_island[1] + 0.85)
via(vcas_island[0], vcas_island[1], vcas_island[0] + 1.7, vcas_island[1] + 1.7, M4, TM1)
ccas = Cap("XCCAS", x_v - cap_size("XCCAS")[0] / 2, vcas_island[1] + 2.0)
rect(TM1, vcas_island[0], vcas_island[1], vcas_island[0] + 1.7, ccas.mim[1] + 2.0)

# bottom plates of the bypasses joined to the VBN bypass's
overlap = (max(cbn.y0, ccas.y0) + 1.0, min(cbn.y1, ccas.y1) - 1.0)
rect(M5, cbn.x1 - 0.6, overlap[0], ccas.x0 + 0.6, min(overlap[0] + 2.0, overlap[1]))

# Output switch: source bands top and bottom, drain band between, gate straps on both sides

finger = MOS["XSW"][1] / MOS["XSW"][3]
x_sw = cc.x1 + 4.0 + RES["XRG"][0]
rgs_parts = 2 * math.ceil(RES["XRGS"][0] / (2 * mos_width("XSW")))
rgs_stack = rgs_parts // 2 * (rppd_height("XRGS") + 0.4)
below = 0.62 + 0.5 + rgs_stack + 1.9 + 1.2 + cap_size("XCSH")[1] + 1.4
y_sw = max(axis + 5.5, bus["VBN"] + 1.0 + below)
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

# drain up to TopMetal1, kept over the drain band to spare capacitance to the source straps
drain = sw.straps["D"][0]
via(drain.left, drain.bottom, drain.right, drain.top, M2, M4)
plate = (drain.center().y - 0.85, drain.center().y + 0.85)
via(x0, plate[0], x1, plate[1], M4, TM1)
rect(M4, x0 - 0.5, plate[0], x1 + 0.5, plate[1])
rect(TM1, x0 - 0.5, plate[0], x1 + 1.0, plate[1])

# gate resistor in equal parts, half above and half below the row
rgs_w = RES["XRGS"][0] / rgs_parts
x_part = (x0 + x1) / 2 - (rgs_w + 0.4) / 2
joins = {"GATE": [], "SWG": []}
for side, strap in ((1, sw.gate_straps[0]), (-1, sw.gate_straps[1])):
    start = strap.top + 0.5 if side > 0 else strap.bottom - 0.5
    found, _ = resistor_stack("XRGS", rgs_parts, rgs_parts // 2, x_part, start, side)
    near = found["GATE"][0]
    rect(M1, near.left, min(strap.bottom, near.bottom), near.right, max(strap.top, near.top))
    for net in joins:
        joins[net] += found[net]

# GATE bar past the row's right end
bar = (x1 + 1.5, x1 + 2.1)
for head in joins["GATE"]:
    rect(M1, head.left, head.bottom, bar[1], head.top)
    via(bar[0], head.bottom, bar[1], head.top, M1, M3)
for strap in sw.gate_straps:
    rect(M2, strap.left, strap.bottom, bar[1], strap.top)
    via(bar[0], strap.bottom, bar[1], strap.top, M2, M3)
rect(M3, bar[0], min(b.bottom for b in joins["GATE"]), bar[1], max(b.top for b in joins["GATE"]))

# SWG from the coupling capacitor's bottom plate, and its bias resistor from VSW
rg_w = RES["XRG"][0]
swg_left = x0 - 2.8 - rg_w - 0.4
swg_heads = joins["SWG"]
for head in swg_heads:
    rect(M1, swg_left, head.bottom, head.right, head.top)
    via(x0 - 2.4, head.bottom, x0 - 1.4, head.top, M1, M5)
swg = rect(M5, cc.x1 - 0.6, min(b.bottom for b in swg_heads), x0 - 1.4, max(b.top for b in swg_heads))
label(M5, "SWG", (cc.x1 + x0 - 1.4) / 2, (swg.bottom + swg.top) / 2)

lowest = min(swg_heads, key=lambda box: box.bottom)
rg = Res("XRG", swg_left, lowest.bottom + 0.01 - rppd_height("XRG") + 0.18)
rect(M1, rg.heads[1].left, rg.heads[1].bottom, x0 - 2.4, lowest.top)
vsw_head = rg.heads[0]
via(vsw_head.left - 0.02, vsw_head.bottom, vsw_head.right + 0.02, vsw_head.top, M1, M4)
x_rg = vsw_head.center().x
rect(M4, exits["VSW"] - 0.3, bus["VSW"] - 0.3, x_rg + 0.3, bus["VSW"] + 0.3)

# substrate tie and the VSS strip down to the spine
low = y_sw - 0.62 - 0.5 - rgs_stack
tie = (low - 1.6, low - 1.0)
ptap(x0, tie[0], x1, tie[1])
via(x0, tie[0], x1, tie[1], M2, M3)
# narrower than 10 um, so it keeps the ordinary spacing to the drain band
centre = (x0 + x1) / 2
rect(M3, centre - 4.5, spine[0], centre + 4.5, source.top)
rect(M3, riser[0], spine[0], centre + 4.5, spine[1])
label(M3, "VSS", riser[0] + 0.35, (spine[0] + spine[1]) / 2)

# shunt capacitor under the switch
csh_w, csh_h = cap_size("XCSH")
csh = Cap("XCSH", centre - csh_w / 2, tie[0] - 1.2 - csh_h)
rect(M5, csh.x0, csh.y0 - 1.4, csh.x1, csh.y0 + 0.6)
via(csh.x0 + 1.0, csh.y0 - 1.4, csh.x1 - 1.0, csh.y0 - 0.2, M3, M5)
rect(TM1, centre - 2.0, csh.mim[3] - 3.0, centre + 2.0, plate[1])

# neutralization capacitor beside the switch, its series resistor in parts under it
rcn_parts = math.ceil(RES["XRCN"][0] / (cap_size("XCN")[0] - 1.0))
rcn_height = rcn_parts * (rppd_height("XRCN") + 0.4)
cn = Cap("XCN", x1 + 3.0, max(spine[1] + 1.5 + rcn_height, plate[1] + 1.0 - cap_size("XCN")[1]))
rect(M5, x1, plate[0], cn.x0 + 0.6, plate[1])
label(M5, "DRAIN", x1 + 2.3, drain.center().y)

x_rcn = cn.x0 + 1.0
rcn, _ = resistor_stack("XRCN", rcn_parts, rcn_parts, x_rcn, cn.y0 - 1.0, -1)
neutr_bar = (cn.x1 + 0.9, cn.x1 + 1.5)
neut_bar = (x_rcn - 1.2, x_rcn - 0.6)
for net, (left, right) in (("NEUTR", neutr_bar), ("NEUT", neut_bar)):
    for head in rcn[net]:
        rect(M1, min(head.left, left), head.bottom, max(head.right, right), head.top)
        via(left, head.bottom, right, head.top, M1, M3)
    rect(M3, left, min(b.bottom for b in rcn[net]), right, max(b.top for b in rcn[net]))
neutr_island = (cn.x1 + 0.3, cn.y0 + 1.0)
rect(M3, neutr_bar[0], max(b.top for b in rcn["NEUTR"]), neutr_bar[1], neutr_island[1] + 1.0)
via(neutr_island[0], neutr_island[1], neutr_island[0] + 1.7, neutr_island[1] + 1.7, M3, TM1)
rect(TM1, cn.mim[2] - 2.0, neutr_island[1], neutr_island[0] + 1.7, neutr_island[1] + 1.7)
label(M3, "NEUT", (neut_bar[0] + neut_bar[1]) / 2, min(b.bottom for b in rcn["NEUT"]) + 0.3, width=0.3)

# Supply decoupling and the VSW bypass above the switch, right of the VCAS bypass

y_top = max(ccas.y0, max(b.top for b in joins["GATE"] + joins["SWG"]) + 3.0, cn.y1 + 0.5)
cdec = Cap("XCDEC", ccas.x1 + 3.0, y_top)
csw = Cap("XCSW", cdec.x1 + 3.0, y_top)
for left, right in ((ccas, cdec), (cdec, csw)):
    y_join = max(left.y0, right.y0) + 1.0
    rect(M5, left.x1 - 0.6, y_join, right.x0 + 0.6, y_join + 2.0)

# VSW goes on from the gate bias resistor to its bypass
vsw_island = (csw.x0 + 1.0, csw.y0 - 2.0)
rect(M4, x_rg - 0.3, bus["VSW"] - 0.3, x_rg + 0.3, vsw_island[1] - 1.0)
rect(M4, x_rg - 0.3, vsw_island[1] - 1.6, vsw_island[0] + 1.0, vsw_island[1] - 1.0)
rect(M4, vsw_island[0] + 0.4, vsw_island[1] - 1.6, vsw_island[0] + 1.0, vsw_island[1] + 0.5)
via(vsw_island[0], vsw_island[1], vsw_island[0] + 1.7, vsw_island[1] + 1.7, M4, TM1)
rect(TM1, vsw_island[0], vsw_island[1], vsw_island[0] + 1.7, csw.mim[1] + 2.0)

# VDD: from the PMOS rail up the left edge, across under the bypasses to the decoupling
vdd_x = (-2.8, -0.8)
vdd_y = (cbn.y1 - 4.0, cbn.y1 - 2.0)
rect(M2, 0.0, bias["rail"], bias["pmos"][0], bias["rail"] + 0.6)
via(0.0, bias["rail"], 1.4, bias["rail"] + 0.6, M2, M4)
rect(M4, vdd_x[0], bias["rail"], 1.4, bias["rail"] + 0.6)
rect(M4, vdd_x[0], bias["tracks"]["VDD"] - 0.3, vdd_x[1], vdd_y[1])
# the feed-forward resistor's VDD track joins the riser
rect(M2, vdd_x[0], bias["tracks"]["VDD"] - 0.15, 0.0, bias["tracks"]["VDD"] + 0.15)
via(vdd_x[0], bias["tracks"]["VDD"] - 0.3, vdd_x[1], bias["tracks"]["VDD"] + 0.3, M2, M4)
rect(M4, vdd_x[0], vdd_y[0], cdec.x0 - 0.5, vdd_y[1])
via(cdec.x0 - 2.3, vdd_y[0], cdec.x0 - 0.6, vdd_y[1], M4, TM1)
rect(TM1, cdec.x0 - 2.3, vdd_y[0], cdec.mim[0] + 2.0, vdd_y[1])
label(M4, "VDD", (vdd_x[0] + vdd_x[1]) / 2, bias["rail"] + 2.0)

# Ports of the bias channel and the tank inputs
for net in BIAS_LEFT:
    label(M2, net, 0.3, bias["tracks"][net], width=0.3)
label(TM1, "TANKP", (cin.mim[0] + cin.mim[2]) / 2, (cin.mim[1] + cin.mim[3]) / 2)
label(TM1, "TANKN", (cind.mim[0] + cind.mim[2]) / 2, (cind.mim[1] + cind.mim[3]) / 2)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
