"""vco drawn from the kit's PCells: the pair, tail and switches on the axis, the tank halves mirrored about it."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F403

OUTPUT = os.environ.get("VCO_GDS", "build/gds/vco.gds")

# Devices of cells/vco.sp (um). Each tank device is listed once, by the name and nets of its P
# half; the N half is its mirror image (XMP and XMN, XCP0 and XCN0, TANKP and TANKN, SP0 and SN0).
# MOS: kind, w, l, ng, drain, gate, source (bulk VSS for nmos and the varactor PMOS, VDD otherwise)
MOS = {
    "XMP": ("nmos", 14, 0.13, 7, "TANKP", "TANKN", "SRC"),
    "XTAIL": ("pmos", 285, 0.13, 57, "CT", "VBPF", "VDD"),
    "XCTG": ("pmos", 225, 4, 10, "VDD", "VBPF", "VDD"),
    "XEN": ("nmos", 100, 0.13, 20, "SRC", "EN", "VSS"),
    "XI1P": ("pmos", 2, 0.13, 1, "ENB", "EN_OSC", "VDD"),
    "XI1N": ("nmos", 1, 0.13, 1, "ENB", "EN_OSC", "VSS"),
    "XI2P": ("pmos", 8, 0.13, 4, "EN", "ENB", "VDD"),
    "XI2N": ("nmos", 4, 0.13, 2, "EN", "ENB", "VSS"),
    "XVNP": ("nmos", 16, 0.26, 16, "VSS", "VARP", "VSS"),
    "XVPP": ("pmos", 10, 0.26, 10, "VSS", "VARP", "VSS"),
    "XS0": ("nmos", 10, 0.13, 5, "SP0", "B0", "SN0"),
    "XDP0": ("nmos", 2, 0.13, 1, "SP0", "B0", "VSS"),
    "XS1": ("nmos", 20, 0.13, 10, "SP1", "B1", "SN1"),
    "XDP1": ("nmos", 2, 0.13, 1, "SP1", "B1", "VSS"),
    "XS2": ("nmos", 40, 0.13, 20, "SP2", "B2", "SN2"),
    "XDP2": ("nmos", 4, 0.13, 2, "SP2", "B2", "VSS"),
}
# rppd and rhigh: w, l, first terminal, second terminal
RPPD = {
    "XRVP": (0.5, 9.5, "VTUNE", "VARP"),
    "XRTG": (0.5, 9.5, "VBP", "VBPF"),
}
RHIGH = {
    "XRP0": (0.5, 20, "CT", "SP0"),
    "XRP1": (0.5, 20, "CT", "SP1"),
    "XRP2": (0.5, 20, "CT", "SP2"),
}
# cmim: w, l, top plate, bottom plate
CAP = {
    "XCTAIL": (26, 26, "CT", "VSS"),
    "XCVP": (8, 8, "TANKP", "VARP"),
    "XCP0": (2.74, 2.74, "TANKP", "SP0"),
    "XCP1": (3.68, 3.68, "TANKP", "SP1"),
    "XCP2": (5.15, 5.15, "TANKP", "SP2"),
    "XCDEC": (26, 26, "VDD", "VSS"),
}
BITS = ["0", "1", "2"]

top = start("vco", mos=MOS, cmim=CAP, rppd=RPPD, rhigh=RHIGH)


class Turned:
    """A transistor drawn in a cell of its own and placed turned a quarter clockwise, so that its
    fingers lie across the axis x = 0 and the row runs downwards from y_top.

    In the cell the row runs along x from 0 and the fingers along y from 0 to the finger width.
    at() maps a box of the cell into the top cell: the cell's y becomes x, its x becomes -y.
    """

    def __init__(self, name, y_top):
        self.cell = layout.create_cell(f"vco_{name.lower()}")
        kind, w, l, ng, *_ = MOS[name]
        self.wf = w / ng
        self.ng, self.l, self.pitch = ng, l, l + 0.38
        self.transform = db.DTrans(db.DTrans.R270, db.DVector(-self.wf / 2, y_top))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.transform))

    def at(self, box):
        return self.transform * box

    def inside(self):
        """Draw into the turned cell until done() is called."""
        self.previous = use(self.cell)

    def done(self):
        use(self.previous)


# Transistors across the axis

def draw_pair(y_top):
    """The cross-coupled pair as one row of 2 ng fingers, a dummy and a substrate tie at each end.

    Drain strips are shared by finger pairs of one device, so the row reads P NN PP NN .. P for an
    odd ng: every finger of XMP faces one of XMN in the mirror image. The TANKP band and XMN's gate
    straps share one Metal2 area on the low side of the fingers, the TANKN band and XMP's gates the
    other, and the source band runs between them.
    """
    turned = Turned("XMP", y_top)
    wf, ng, l, pitch = turned.wf, turned.ng, turned.l, turned.pitch
    fingers = 2 * ng
    turned.inside()

    # tie, dummy, pair, dummy, tie along x
    tie_w, gap = 0.6, 0.5
    dummy_w = 0.3 + pitch
    x_pair = tie_w + gap + dummy_w + gap
    x_end = x_pair + 0.3 + fingers * pitch
    layout_cell = layout.create_cell("nmos", "SG13_dev", {"w": um(wf * fingers), "l": um(l), "ng": str(fingers)})
    turned.cell.insert(db.DCellInstArray(layout_cell.cell_index(), db.DTrans(db.DVector(x_pair, 0))))
    strips = [x_pair + 0.15 + j * pitch for j in range(fingers + 1)]
    gates = [x_pair + 0.34 + f * pitch + l / 2 for f in range(fingers)]

    def owner(j):
        if j < ng:
            return "N" if (ng - 1 - j) // 2 % 2 == 0 else "P"
        return "P" if (j - ng - 1) // 2 % 2 == 0 else "N"

    drains = {j: owner(j) for j in range(fingers + 1) if (j + ng) % 2 == 1}
    finger_owner = [drains[f] if f in drains else drains[f + 1] for f in range(fingers)]

    # narrow bands, as far apart as the finger allows, spare the tank their sidewall capacitance
    height = 0.35
    if wf < 3 * height + 0.6:
        raise LayoutError(f"a {wf} um finger of the pair is too narrow for three bands")
    band(strips_of(strips, drains, "P"), 0, height, wf)
    source = band([s for j, s in enumerate(strips) if j not in drains], (wf - height) / 2, (wf + height) / 2, wf)
    band(strips_of(strips, drains, "N"), wf - height, wf, wf)

    # gate straps by runs of one device: XMN's on the TANKP side, XMP's on the TANKN side
    start_finger = 0
    for f in range(1, fingers + 1):
        if f == fingers or finger_owner[f] != finger_owner[start_finger]:
            run = gates[start_finger:f]
            if finger_owner[start_finger] == "N":
                gate_strap(run, l, 0, -1)
            else:
                gate_strap(run, l, wf, 1)
            start_finger = f

    # each tank node: its band, its gate straps and a stack to TopMetal1 beside the fingers
    sides = {"TANKP": (-2.0, height, -2.0, -0.36), "TANKN": (wf - height, wf + 2.0, wf + 0.36, wf + 2.0)}
    stacks = {}
    for net, (m2_low, m2_high, stack_low, stack_high) in sides.items():
        rect(M2, x_pair, m2_low, x_end, m2_high)
        stacks[net] = via(x_pair, stack_low, x_end, stack_high, M2, TM1)

    # dummies and ties at both ends, every terminal of a dummy on the tie's Metal1
    for x_tie, x_dummy in ((0.0, tie_w + gap), (x_end + gap + dummy_w + gap, x_end + gap)):
        dummy = layout.create_cell("nmos", "SG13_dev", {"w": um(wf), "l": um(l), "ng": "1"})
        turned.cell.insert(db.DCellInstArray(dummy.cell_index(), db.DTrans(db.DVector(x_dummy, 0))))
        gx = x_dummy + 0.34 + l / 2
        rect(GATPOLY, gx - 0.15, -0.62, gx + 0.15, -0.1)
        rect(CONT, gx - 0.08, -0.48, gx + 0.08, -0.32)
        ptap(x_tie, -0.62, x_tie + tie_w, wf + 0.62, upper=M1)
        rect(M1, min(x_tie, x_dummy), -0.62, max(x_tie + tie_w, x_dummy + dummy_w), wf)
    turned.done()
    length = x_end + 2 * gap + dummy_w + tie_w
    return {"source": turned.at(source), "bottom": y_top - length,
            "stacks": {net: turned.at(box) for net, box in stacks.items()}}


def strips_of(strips, drains, side):
    return [strips[j] for j, who in drains.items() if who == side]


def column(name, y_top, bands):
    """A centre-column transistor, gate straps on both sides joined past the row's far end.

    Returns the turned cell with the bands by terminal and the gate straps, left one first, all
    in the top cell's frame.
    """
    turned = Turned(name, y_top)
    turned.inside()
    kind, w, l, ng, *_ = MOS[name]
    device = Mos(kind, w, l, ng, 0, 0, bands=bands, gates="both")
    far = device.x1 + 0.3
    for strap in device.gate_straps:
        rect(M2, strap.left, strap.bottom, far + 0.5, strap.top)
    rect(M2, far, -0.62, far + 0.5, device.wf + 0.62)
    turned.done()
    turned.bands = {terminal: [turned.at(box) for box in boxes] for terminal, boxes in device.straps.items()}
    turned.gates = sorted((turned.at(box) for box in device.gate_straps), key=lambda box: box.left)
    turned.top, turned.bottom = y_top, y_top - far - 0.5
    return turned


def head_stack(head):
    """A resistor head up to Metal3, widened so the Metal2 between meets the minimum area."""
    via(head.left - 0.05, head.bottom - 0.05, head.right + 0.05, head.top + 0.05, M1, M3)


# Centre column, from the tank edge down: pair, band switches, enable switch, tail

pair = draw_pair(-0.6)

# SRC leaves the pair's source band past its far tie and runs down the axis on Metal5
source = pair["source"]
y_src = pair["bottom"] - 0.3
rect(M2, -0.5, y_src - 0.6, 0.5, y_src)
rect(M2, source.left, y_src - 0.3, source.right, source.bottom + 0.3)
via(-0.5, y_src - 0.6, 0.5, y_src, M2, M5)
y_tune = y_src - 1.35

# Band switches down the axis, each beside its capacitor. The capacitors hang in one column
# from XCVP, which sits beside the pair; a capacitor that would miss its switch's drain band
# moves down to it, and a switch that would miss its capacitor moves down instead.
stack = pair["stacks"]["TANKP"]
cap_tops = {"XCVP": stack.top}
y_cap = stack.top - cap_size("XCVP")[1] - 0.6
y = pair["bottom"] - 2.2
slices = {}
for bit in BITS:
    name = f"XCP{bit}"
    height = cap_size(name)[1]
    _, _, l, ng, *_ = MOS[f"XS{bit}"]
    pitch = l + 0.38
    band_length = (ng - 1 + ng % 2) * pitch - pitch + 0.3
    if y - pitch < y_cap - height + 1.3:
        y_cap = y - pitch + height - 1.3
    elif y - pitch - band_length > y_cap - 1.3:
        y = y_cap - 1.3 + band_length + pitch
    cap_tops[name] = y_cap
    slices[bit] = column(f"XS{bit}", y, ("D", "S"))
    y = slices[bit].bottom - 0.8
    y_cap -= height + 0.6

# enable switch under the band switches: SRC band on top, VSS band, gate strap at the bottom
en_wf = MOS["XEN"][1] / MOS["XEN"][3]
xen = mos("XEN", -mos_width("XEN") / 2, y - 0.2 - en_wf, bands=("S", "D"), gates="bottom")
en_drain = xen.straps["D"][0]
via(-0.5, en_drain.bottom, 0.5, en_drain.top, M2, M5)
rect(M5, -0.5, en_drain.bottom, 0.5, y_src)

# Tail, its 2f0 capacitor and the supply decoupling, centred on the axis

tail_w = mos_width("XTAIL")
tail_wf = MOS["XTAIL"][1] / MOS["XTAIL"][3]
y_rail = xen.y - 2.0
y_tail = y_rail - 0.6 - tail_wf
tail = mos("XTAIL", -tail_w / 2, y_tail, bands=("D", "S"), gates="bottom")
ntap(tail.x0, y_rail, tail.x1, y_rail + 0.6)
rect(NWELL, tail.x0 - 0.4, y_tail - 1.0, tail.x1 + 0.4, y_rail + 1.0)
tail_source, tail_drain = tail.straps["S"][0], tail.straps["D"][0]
rect(M2, tail_source.left, tail_source.bottom, tail_source.right, y_rail)

# CT: the drain band up to TopMetal1, on to the trap's top plate and up the axis on TopMetal2
via(-6.0, tail_drain.bottom, 6.0, tail_drain.top, M2, TM1)
ctail_w, ctail_h = cap_size("XCTAIL")
ctail = Cap("XCTAIL", -ctail_w / 2, tail.bottom - 1.0 - ctail_h)
rect(TM1, -6.0, ctail.plate.top - 2.0, 6.0, tail_drain.top)
via(-1.0, tail_drain.bottom, 1.0, tail_drain.top, TM1, TM2)
rect(TM2, -1.0, tail_drain.bottom, 1.0, 0.0)

cdec_w, cdec_h = cap_size("XCDEC")
cdec = Cap("XCDEC", -cdec_w / 2, ctail.y0 - cdec_h)

# Tail gate filter: the MOS capacitor under the decoupling, at the far end from the tank, so
# none of the tank's wiring grows. Its fingers are too long for one well tie to reach, so it has
# one above and one below. Six narrow bands keep every Metal2 line under the 5 um of the wide
# spacing rule, and the VDD lines join them.
gate_cap_wf = MOS["XCTG"][1] / MOS["XCTG"][3]
y_gate_cap = cdec.y0 - 2.5 - gate_cap_wf
gate_cap = mos("XCTG", -mos_width("XCTG") / 2, y_gate_cap, bands=("S", "D") * 3, gates="top")
gate_cap_ties = [ntap(gate_cap.x0, y, gate_cap.x1, y + 0.6)
                 for y in (y_gate_cap - 1.2, y_gate_cap + gate_cap_wf + 1.0)]
rect(NWELL, gate_cap.x0 - 0.4, y_gate_cap - 1.6, gate_cap.x1 + 0.4, y_gate_cap + gate_cap_wf + 2.0)

# VBPF from the tail's gate strap down the right side to the capacitor's gate strap, with the
# series resistor beside it and VBP at the resistor's lower head
x_filter = 18.5
bias = tail.gate_straps[0]
gate_cap_gate = gate_cap.gate_straps[0]
if gate_cap_gate.right < x_filter + 0.3:
    raise LayoutError("the tail gate line misses the capacitor's gate strap")
rect(M2, bias.right - 0.3, bias.bottom, x_filter + 0.2, bias.top)
via(x_filter - 0.2, bias.bottom, x_filter + 0.2, bias.top, M2, M3)
vertical(x_filter, bias.center().y, gate_cap_gate.center().y, width=0.4)
via(x_filter - 0.2, gate_cap_gate.bottom, x_filter + 0.2, gate_cap_gate.top, M2, M3)
filter_res = Res("XRTG", x_filter + 0.8, bias.bottom - 2.0 - (RPPD["XRTG"][1] + 1.22))
res_vbp, res_vbpf = filter_res.heads
head_stack(res_vbpf)
rect(M3, x_filter, res_vbpf.bottom - 0.05, res_vbpf.left, res_vbpf.top + 0.05)
head_stack(res_vbp)


# Tank half: drawn once on the P side and placed again mirrored about the axis

half = layout.create_cell("vco_half")
centre_cell = use(half)
x_cap = stack.left - 1.0

# Tank capacitors in their column, top plates bridged on TopMetal1. Gaps of at least 0.6 um
# keep neighbouring plates 1.64 um apart for the PCell's plate insets, which go down to -0.05 um.
tank_caps = {}
for name, y_top in cap_tops.items():
    cap_w, cap_h = cap_size(name)
    tank_caps[name] = Cap(name, x_cap - cap_w, y_top - cap_h)
plates = [capacitor.plate for capacitor in tank_caps.values()]
first = plates[0]
rect(TM1, first.right - 1.0, first.bottom, stack.left + 0.5, first.top)
for upper, lower in zip(plates, plates[1:]):
    right = min(upper.right, lower.right)
    rect(TM1, right - 1.7, lower.top - 0.1, right, upper.bottom + 0.1)
    # a plate narrower than the bridge is widened to it, which leaves no notch beside the bridge
    for plate in (upper, lower):
        if plate.left > right - 1.7:
            rect(TM1, right - 1.7, plate.bottom, plate.left + 0.1, plate.top)

# TANKP reaches the tank edge beside the pair, clear of TANKN's stack
x_pin = (first.right - 1.0, stack.left)
rect(TM1, x_pin[0], first.top - 1.0, x_pin[1], 0.0)

# band capacitors' switches: pull-downs and pull-ups outside the column
band_cap_w = max(cap_size(f"XCP{bit}")[0] for bit in BITS)
cv = tank_caps["XCVP"]
x_pull = x_cap - band_cap_w - 0.5
pull_w = max(mos_width(f"XDP{bit}") for bit in BITS)
res_pitch = 1.4
x_res = x_pull - pull_w - 0.8 - 0.9
res_h = RHIGH["XRP0"][1] + 1.22
y_res = y_tune - 1.0 - res_h
var_p_w = mos_width("XVPP")
x_tune = cv.x0 - 0.4 - 0.9
x_var = x_tune - 0.6
var_units = 2 if MOS["XVNP"][3] % 2 == 0 else 1
x_vss = min(x_var - max(mos_width("XVNP", split=var_units), var_p_w) - 1.4, x_res - 2 * res_pitch - 1.2)
ct_heads = []
bit_lines = {}
for index, bit in enumerate(BITS):
    switch = slices[bit]
    capacitor = tank_caps[f"XCP{bit}"]
    band_box = switch.bands["D"][0]
    low = max(capacitor.y0 + 0.3, band_box.bottom + 0.3)
    high = min(capacitor.y1 - 0.3, band_box.top - 0.3)
    if high - low < 0.5:
        raise LayoutError(f"XCP{bit} and XS{bit} overlap by {high - low:.2f} um, too little for SP")
    y_sp = (low + high) / 2
    y_b = y_sp - 2.02

    # SP: switch drain band, bottom plate, pull-down drain, then up to its pull-up's head
    via(band_box.left, y_sp - 0.25, band_box.right, y_sp + 0.25, M2, M4)
    via(x_cap - 0.5, y_sp - 0.25, x_cap - 0.1, y_sp + 0.25, M4, M5)
    pull = mos(f"XDP{bit}", x_pull - mos_width(f"XDP{bit}"), y_sp - 1.575, bands=("S", "D"), gates="bottom")
    drain = pull.straps["D"][0]
    via(drain.left, y_sp - 0.25, drain.right, y_sp + 0.25, M2, M4)
    x_head = x_res - index * res_pitch
    rect(M4, x_head + 0.25, y_sp - 0.25, band_box.right, y_sp + 0.25)
    resistor = Res(f"XRP{bit}", x_head, y_res)
    lower, upper = resistor.heads
    head_stack(upper)
    rect(M3, x_head + 0.25, y_sp - 0.25, x_head + 0.65, upper.top)
    via(x_head + 0.25, y_sp - 0.25, x_head + 0.65, y_sp + 0.25, M3, M4)
    head_stack(lower)
    ct_heads.append(lower)

    # B: switch gate strap, pull-down gate, out to the edge
    gate = switch.gates[0]
    via(gate.left, y_b - 0.25, gate.right, y_b + 0.25, M2, M4)
    pull_gate = pull.gate_straps[0]
    via(pull_gate.left, pull_gate.bottom, pull_gate.right, pull_gate.top, M2, M4)
    rect(M4, x_vss - 1.0, y_b - 0.175, gate.right, y_b + 0.175)
    bit_lines[bit] = y_b

    # pull-down source to the VSS strip
    source_strap = pull.straps["S"][0]
    rect(M2, x_vss, source_strap.bottom, source_strap.right, source_strap.top)

# pull-up heads on CT, down to the tail's drain band, stepping in above the rail if the heads
# lie past the tail's end
rect(M3, min(head.left for head in ct_heads), ct_heads[0].bottom, max(head.right for head in ct_heads), ct_heads[0].top)
x_ct = (ct_heads[0].left + ct_heads[0].right) / 2
x_drop = max(x_ct, tail.x0 + 0.6)
y_step = y_rail + 1.05
vertical(x_ct, ct_heads[0].center().y, y_step, width=0.4)
rect(M3, min(x_ct, x_drop) - 0.2, y_step - 0.2, max(x_ct, x_drop) + 0.2, y_step + 0.2)
vertical(x_drop, y_step, tail_drain.center().y, width=0.4)
tap(x_drop, tail_drain.center().y)

# Varactor left of its coupling capacitor, gates on VARP, which runs down the capacitor's
# bottom-plate margin: the NMOS in two halves about their tie (one row for an odd ng), then the
# PMOS, its well on VSS
var_wf = MOS["XVNP"][1] / MOS["XVNP"][3]
varp = rect(M2, cv.x0 + 0.05, cv.y0 + 0.1, cv.x0 + 0.55, cv.y1 - 0.1)
via(varp.left, varp.top - 1.0, varp.right, varp.top, M2, M5)
var_n_w = mos_width("XVNP", split=var_units)
y_bar = cv.y1 - 0.6 - 0.62 - var_wf - 1.2
ptap(x_vss, y_bar, x_var, y_bar + 0.6)
for y_unit, gates in ((y_bar + 1.2, "top"), (y_bar - 0.6 - var_wf, "bottom"))[:var_units]:
    unit = mos("XVNP", x_var - var_n_w, y_unit, split=var_units, bands=("S", "D"), gates=gates)
    gate = unit.gate_straps[0]
    rect(M2, gate.left, gate.bottom, varp.right, gate.top)
    rect(M2, unit.x0, min(y_unit, y_bar), unit.x1, max(y_unit + var_wf, y_bar + 0.6))

y_well = y_bar - 0.6 - var_wf - 0.62 - 1.4
var_p = mos("XVPP", x_var - var_p_w, y_well - var_wf, bands=("S", "D"), gates="bottom")
rect(NWELL, var_p.x0 - 0.4, var_p.y - 2.2, var_p.x1 + 0.4, var_p.y + var_wf + 0.4)
ntap(var_p.x0, var_p.y - 1.6, var_p.x1, var_p.y - 1.0)
rect(M2, x_vss, var_p.y, var_p.x1, var_p.y + var_wf)
rect(M2, x_vss, var_p.y - 1.6, var_p.x1, var_p.y - 1.0)
p_gate = var_p.gate_straps[0]
rect(M2, p_gate.left, p_gate.bottom, varp.right, p_gate.top)
rect(M2, varp.left, min(p_gate.bottom, varp.bottom), varp.right, varp.top)

# tuning resistor between the varactor and the capacitor: VARP at its top, VTUNE across the axis
tune = Res("XRVP", x_tune, y_tune - 0.33)
tune_bottom, tune_top = tune.heads
via(tune_top.left - 0.05, tune_top.bottom - 0.05, tune_top.right + 0.05, tune_top.top + 0.05, M1, M2)
rect(M2, tune_top.left - 0.05, tune_top.bottom - 0.05, varp.right, tune_top.top + 0.05)
via(tune_bottom.left - 0.05, tune_bottom.bottom - 0.05, tune_bottom.right + 0.05, tune_bottom.top + 0.05, M1, M4)
rect(M4, x_vss - 1.0, y_tune - 0.25, 0.0, y_tune + 0.25)

# VSS strip from the varactor's tie down the outer edge, past the tail to the trap's bottom plate
ptap(x_vss, y_res, x_vss + 0.6, y_bar)
vertical(x_vss + 0.3, y_res + 0.3, ctail.y1 - 1.0, width=0.6)
tap(x_vss + 0.3, y_res + 0.3)
via(x_vss, ctail.y1 - 1.6, x_vss + 0.6, ctail.y1 - 1.0, M3, M5)
rect(M5, x_vss, ctail.y1 - 1.6, ctail.x0 + 0.6, ctail.y1 - 1.0)

# VDD: from the tail's rail down past the trap to the decoupling's top plate
x_vdd = (tail.x0 - 1.2, tail.x0 - 0.7)
rect(M2, x_vdd[0], y_rail, tail.x0, y_rail + 0.6)
via(x_vdd[0], y_rail, x_vdd[1], y_rail + 0.6, M2, M4)
vdd_pad = (cdec.plate.top - 4.0, cdec.plate.top - 2.0)
rect(M4, x_vdd[0], gate_cap_ties[0].bottom, x_vdd[1], y_rail + 0.6)
for strap in gate_cap_ties + gate_cap.straps["S"] + gate_cap.straps["D"]:
    via(x_vdd[0], strap.bottom, x_vdd[1], strap.top, M2, M4)
via(x_vdd[0] - 1.5, vdd_pad[0], x_vdd[1], vdd_pad[1], M4, TM1)
rect(TM1, x_vdd[0] - 1.5, vdd_pad[0], cdec.plate.left + 2.0, vdd_pad[1])

use(centre_cell)
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))

# Enable buffer left of the enable switch: PMOS on the tail's rail, NMOS above with its tie

x_block = xen.x0 - 1.0
y_p = y_rail + 1.2
inverter_2p = mos("XI2P", x_block - mos_width("XI2P"), y_p, bands=("S", "D"), gates="top")
x_first = inverter_2p.x0 - 0.8 - mos_width("XI1P")
inverter_1p = mos("XI1P", x_first, y_p, bands=("S", "D"), gates="top")
y_n = y_p + MOS["XI2P"][1] / MOS["XI2P"][3] + 1.64
inverter_1n = mos("XI1N", x_first, y_n, bands=("D", "S"), gates="bottom")
inverter_2n = mos("XI2N", inverter_2p.x0 + 1.02, y_n, bands=("D", "S"), gates="bottom")
rect(NWELL, x_first - 0.8, y_rail - 0.4, x_block + 0.4, y_p + 2.4)
y_tie = y_n + 2.6
ptap(x_first - 0.4, y_tie, x_block, y_tie + 0.6)

outputs = {}
for p_name, p_device, n_device in (("XI1P", inverter_1p, inverter_1n), ("XI2P", inverter_2p, inverter_2n)):
    p_source, n_source = p_device.straps["S"][0], n_device.straps["S"][0]
    rect(M2, p_source.left, y_rail, p_source.right, p_source.top)
    rect(M2, n_source.left, n_source.bottom, n_source.right, y_tie + 0.6)
    p_gate, n_gate = p_device.gate_straps[0], n_device.gate_straps[0]
    rect(M2, max(p_gate.left, n_gate.left), p_gate.bottom, min(p_gate.right, n_gate.right), n_gate.top)
    p_drain, n_drain = p_device.straps["D"][0], n_device.straps["D"][0]
    x0, x1 = max(p_drain.left, n_drain.left), min(p_drain.right, n_drain.right)
    via(x0, p_drain.bottom, x1, p_drain.top, M2, M3)
    via(x0, n_drain.bottom, x1, n_drain.top, M2, M3)
    outputs[MOS[p_name][4]] = rect(M3, x0, p_drain.bottom, x1, n_drain.top)

# ENB into the second stage's gates
enb = inverter_1p.straps["D"][0]
gate_2 = inverter_2p.gate_straps[0]
via(gate_2.left, gate_2.bottom, gate_2.left + 0.6, gate_2.top, M2, M3)
rect(M3, enb.left, gate_2.bottom, gate_2.left + 0.6, gate_2.top)

# the enable switch's gate on Metal4 from whichever buffer output the table gives it (EN)
en_gate = xen.gate_straps[0]
output = outputs[MOS["XEN"][5]]
x_en = (x_block + 0.3, x_block + 0.8)
y_route = inverter_2n.straps["D"][0].center().y
via(output.left, y_route - 0.25, output.right, y_route + 0.25, M3, M4)
rect(M4, output.left, y_route - 0.25, x_en[1], y_route + 0.25)
rect(M4, x_en[0], en_gate.bottom, x_en[1], y_route + 0.25)
rect(M2, x_en[0], en_gate.bottom, en_gate.left + 0.3, en_gate.top)
via(x_en[0], en_gate.bottom, x_en[1], en_gate.top, M2, M4)

# the enable switch's VSS band to the buffer's tie, and the tie out to the VSS strip
en_source = xen.straps["S"][0]
x_s = (en_source.left, en_source.left + 0.6)
via(x_s[0], en_source.bottom, x_s[1], en_source.top, M2, M3)
rect(M3, x_s[0], en_source.bottom, x_s[1], y_tie + 0.6)
rect(M3, x_block - 0.6, y_tie, x_s[1], y_tie + 0.6)
via(x_block - 0.6, y_tie, x_block, y_tie + 0.6, M2, M3)
rect(M2, x_vss, y_tie, x_first - 0.4, y_tie + 0.6)
tap(x_vss + 0.3, y_tie + 0.3)

# EN_OSC into the first stage's gates from the left edge
gate_1 = inverter_1p.gate_straps[0]
rect(M2, x_vss - 1.0, gate_1.bottom, gate_1.right, gate_1.top)


# Ports: the tank pins at the edge facing the inductors, the rest at the left edge

x_label = (x_pin[0] + x_pin[1]) / 2
label(TM1, "TANKP", x_label, -0.5)
label(TM1, "TANKN", -x_label, -0.5)
label(TM2, "CT", 0.0, -0.5)
label(M4, "VTUNE", x_vss - 0.7, y_tune, width=0.3)
for bit in BITS:
    label(M4, f"B{bit}", x_vss - 0.7, bit_lines[bit], width=0.3)
label(M2, "EN_OSC", x_vss - 0.7, gate_1.center().y, width=0.3)
label(M2, "VDD", x_first, y_rail + 0.3, width=0.3)
label(M3, "VBP", (res_vbp.left + res_vbp.right) / 2, res_vbp.center().y, width=0.3)
label(M5, "VSS", ctail.x0 + 0.3, (ctail.y0 + ctail.y1) / 2, width=0.3)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
