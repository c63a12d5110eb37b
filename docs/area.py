"""Area of the whole IP, with the inductors and the undrawn match estimated: python3 docs/area.py CORE_UM2 VCO_UM2."""

import math
import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
MU0 = 4e-7 * math.pi
TRACE_M = 6e-6
KEEP_OUT_M = 15e-6
# placement and wiring around the devices of a block that is not drawn yet
PLACEMENT_FACTOR = 2.0


def loop_inductance(side_m, trace_m=TRACE_M):
    """Square single-turn loop of a flat trace, taken as a round wire of a quarter of its width."""
    return 2 * MU0 * side_m / math.pi * (math.log(side_m / (trace_m / 4)) - 0.774)


def loop_side(henries):
    low, high = 5e-6, 1e-3
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if loop_inductance(middle) < henries else (low, middle)
    return (low + high) / 2


def inductors():
    """Every ind instance of the top level and the match, in henries."""
    found = {}
    for name in ("hak24e.sp", "match.sp"):
        for instance, picohenries in re.findall(r"(?im)^(X\w+)\s+\S+\s+\S+\s+ind\s+l=([\d.]+)p", (CELLS / name).read_text()):
            found[instance] = float(picohenries) * 1e-12
    if not found:
        sys.exit("area: no inductors found in cells/")
    return found


def block_um2(name):
    """Devices and MIM capacitors of an undrawn block, times the placement factor."""
    text = (CELLS / name).read_text()
    area = 0.0
    for w, l in re.findall(r"(?im)cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text):
        area += float(w) * float(l)
    for w, l in re.findall(r"(?im)sg13_lv_[np]mos\s+w=([\d.]+)u\s+l=([\d.]+)u", text):
        area += float(w) * (float(l) + 0.6)
    return PLACEMENT_FACTOR * area


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    core, vco = float(sys.argv[1]), float(sys.argv[2])
    rows = [("hak24e_core, drawn", core), ("vco, drawn", vco)]
    rows.append(("match devices and MIMs, estimated", block_um2("match.sp")))
    coils = inductors()
    # the two tank halves are one centre-tapped loop of twice the inductance
    tank = coils.pop("XLTP") + coils.pop("XLTN")
    for instance, henries in [("XLTP and XLTN (one centre-tapped loop)", tank), *coils.items()]:
        side = loop_side(henries)
        rows.append((f"{instance}, {henries * 1e12:.0f} pH, {side * 1e6:.0f} um loop", (side + 2 * KEEP_OUT_M) ** 2 * 1e12))
    print("| Part | Area (um2) |")
    print("|---|---|")
    for part, area in rows:
        print(f"| {part} | {area:.0f} |")
    print(f"| Whole IP | {sum(area for _, area in rows):.0f} |")


if __name__ == "__main__":
    main()
