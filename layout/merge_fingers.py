"""Extracted core with its parallel fingers merged back into multi-finger devices.

Magic writes every finger of a PCell as a device of its own, and ngspice then runs the whole
circuit about 80 times slower. We merge fingers that share model, length, finger width, gate,
bulk and the pair of diffusion nets into one device with ng fingers, and the parallel parts of a
resistor into one. Junction areas and perimeters are summed per net, and every extracted
capacitor is kept as it is.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
RESISTORS = {"rppd", "rhigh", "rsil"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnum]?)", text.lower())
    if not found:
        raise MergeError(f"{text} is not a SPICE number")
    scale = 1e6 if found[2] == "meg" else UNITS[found[2]]
    return float(found[1]) * scale


def engineering(value, unit):
    for suffix, scale in (("u", 1e-6), ("p", 1e-12)):
        if unit == suffix:
            return f"{value / scale:.6g}{suffix}"
    raise MergeError(f"no unit {unit}")


def parse_instance(line):
    tokens = line.split()
    nodes, parameters = [], OrderedDict()
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
        else:
            nodes.append(token)
    if len(nodes) < 2:
        raise MergeError(f"instance without nodes and model: {line}")
    return tokens[0], nodes[:-1], nodes[-1], parameters


def merge(text):
    """The merged netlist for the text of one extracted subcircuit."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or len(ends) != 1 or ends[0] < header[0]:
        raise MergeError("expected exactly one .subckt ... .ends")
    body = lines[header[0] + 1:ends[0]]
    if any(line.startswith("+") for line in body):
        raise MergeError("continuation lines are not expected in Magic's netlist")

    devices = OrderedDict()
    resistors = OrderedDict()
    kept = []
    for line in body:
        if not line.strip() or line.startswith("*") or line[0].upper() != "X":
            kept.append(line)
            continue
        name, nodes, model, parameters = parse_instance(line)
        if MOS.match(model):
            if len(nodes) != 4:
                raise MergeError(f"{name} has {len(nodes)} nodes, not 4")
            drain, gate, source, bulk = nodes
            # finger width, so devices drawn with other fingers stay apart
            finger = number(parameters.get("w", "0")) / int(parameters.get("ng", "1"))
            key = (model, parameters.get("l"), round(finger * 1e9), gate, bulk, frozenset((drain, source)))
            devices.setdefault(key, []).append((name, drain, source, parameters))
        elif model in RESISTORS:
            if len(nodes) != 3:
                raise MergeError(f"{name} has {len(nodes)} nodes, not 3")
            key = (model, parameters.get("l"), parameters.get("b", "0"), nodes[2], frozenset(nodes[:2]))
            resistors.setdefault(key, []).append((name, nodes, parameters))
        else:
            kept.append(line)

    out = [lines[header[0]]]
    for (model, length, _, gate, bulk, _), fingers in devices.items():
        name, drain, source, first = fingers[0]
        areas = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, finger_drain, finger_source, parameters in fingers:
            for side, node in (("d", finger_drain), ("s", finger_source)):
                target = "d" if node == drain else "s"
                areas["a" + target] += number(parameters.get("a" + side, "0"))
                areas["p" + target] += number(parameters.get("p" + side, "0"))
        total = sum(number(parameters["w"]) for _, _, _, parameters in fingers)
        count = sum(int(parameters.get("ng", "1")) for _, _, _, parameters in fingers)
        extra = " ".join(f"{key}={value}" for key, value in first.items()
                         if key not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} w={engineering(total, 'u')} l={length} "
                   f"ng={count} ad={engineering(areas['ad'], 'p')} as={engineering(areas['as'], 'p')} "
                   f"pd={engineering(areas['pd'], 'u')} ps={engineering(areas['ps'], 'u')} {extra}".rstrip())
    for (model, length, bend, substrate, _), parts in resistors.items():
        name, nodes, first = parts[0]
        total = sum(number(parameters["w"]) for _, _, parameters in parts)
        out.append(f"{name} {nodes[0]} {nodes[1]} {substrate} {model} l={length} w={engineering(total, 'u')} b={bend}")
    out += kept
    out.append(lines[ends[0]])
    return out


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"merge_fingers: {source} is missing; run signoff extract first")
    try:
        merged = merge(source.read_text())
    except MergeError as error:
        sys.exit(f"merge_fingers: {error}")
    note = f"* generated by layout/merge_fingers.py from {source.name}: parallel fingers and resistor parts merged"
    target.write_text("\n".join([note] + merged) + "\n")
    print(f"merge_fingers: {sum(1 for line in merged if line[:1] in 'Xx')} devices in {target}")


if __name__ == "__main__":
    main()
