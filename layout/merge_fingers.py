"""Extracted core with its parallel fingers merged back into multi-finger devices.

Magic writes every finger of a PCell as a device of its own, and ngspice then runs the whole
circuit about 80 times slower. We merge fingers that share model, length, finger width, gate,
bulk and the pair of diffusion nets into one device with ng fingers, and the parallel parts of a
resistor into one. Junction areas and perimeters are summed per net, and every extracted
capacitor is kept as it is. Devices named with --by-finger stay ng=1 fingers, written once with m.
"""

import argparse
import re
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
RESISTORS = {"rppd", "rhigh", "rsil"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
ROOT = Path(__file__).resolve().parent.parent
EXTRACT_CONFIG = ROOT / "layout" / "extract.toml"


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


# Schematic devices

def subcircuits(schematic):
    """Ports and instance lines of every subcircuit in the schematic text, by lower-case name."""
    found, current = {}, None
    for line in schematic.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].startswith("+"):
            raise MergeError("continuation lines are not expected in the schematic")
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(tokens[1].lower(), ([token.lower() for token in tokens[2:] if "=" not in token], []))
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            current[1].append(line)
    return found


def schematic_devices(schematic, cell):
    """Every kit MOS below the cell, flattened with Magic's net names (instance path joined by _).

    Each entry is (path, model, drain, gate, source, bulk, length, fingers), nets in lower case.
    """
    cells = subcircuits(schematic)
    if cell.lower() not in cells:
        raise MergeError(f"the schematic has no subcircuit {cell}")
    devices = []

    def walk(name, path, nets):
        ports, instances = cells[name]
        for line in instances:
            instance, nodes, model, parameters = parse_instance(line)
            here = path + [instance]
            local = [nets.get(node.lower(), "_".join(part.lower() for part in path + [node])) for node in nodes]
            if model.lower() in cells:
                inner_ports = cells[model.lower()][0]
                if len(inner_ports) != len(local):
                    raise MergeError(f"{'.'.join(here)} has {len(local)} nodes for the {len(inner_ports)} ports of {model}")
                walk(model.lower(), here, dict(zip(inner_ports, local)))
            elif MOS.match(model):
                if len(local) != 4:
                    raise MergeError(f"{'.'.join(here)} has {len(local)} nodes, not 4")
                devices.append((".".join(here), model, *local, number(parameters.get("l", "0")),
                                int(parameters.get("ng", "1")) * int(parameters.get("m", "1"))))

    ports = cells[cell.lower()][0]
    walk(cell.lower(), [], {port: port for port in ports})
    return devices


def device_identity(model, drain, gate, source, bulk, length):
    return model.lower(), gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())), round(length * 1e9)


def group_identity(key):
    """The identity of one group of extracted fingers, as device_identity gives it."""
    model, length, _, gate, bulk, diffusion = key
    drain, source = sorted(diffusion) * (2 // len(diffusion))
    return device_identity(model, drain, gate, source, bulk, number(length or "0"))


def pick(devices, name):
    """The one schematic device called name, either its own name or its dotted path."""
    matches = [device for device in devices
               if name.lower() in (device[0].lower(), device[0].rsplit(".", 1)[-1].lower())]
    if len(matches) != 1:
        raise MergeError(f"{name} names {len(matches)} MOS devices in the schematic, not 1")
    chosen = matches[0]
    identity = device_identity(*chosen[1:7])
    twins = [device[0] for device in devices if device is not chosen and device_identity(*device[1:7]) == identity]
    if twins:
        raise MergeError(f"{name} shares its gate and diffusion nets with {', '.join(twins)}, so its fingers can't be told apart")
    return chosen


def merge(text, by_finger=(), schematic=None):
    """The merged netlist for the text of one extracted subcircuit.

    The devices named in by_finger are looked up in the schematic text, and their fingers are
    written as Magic wrote them.
    """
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
            devices.setdefault(key, []).append((name, drain, source, parameters, line))
        elif model in RESISTORS:
            if len(nodes) != 3:
                raise MergeError(f"{name} has {len(nodes)} nodes, not 3")
            key = (model, parameters.get("l"), parameters.get("b", "0"), nodes[2], frozenset(nodes[:2]))
            resistors.setdefault(key, []).append((name, nodes, parameters))
        else:
            kept.append(line)

    unmerged = set()
    if by_finger:
        if schematic is None:
            raise MergeError("--by-finger needs the schematic")
        cell = lines[header[0]].split()[1]
        flat = schematic_devices(schematic, cell)
        for wanted in by_finger:
            path, model, drain, gate, source, bulk, length, count = pick(flat, wanted)
            identity = device_identity(model, drain, gate, source, bulk, length)
            groups = [key for key in devices if group_identity(key) == identity]
            if len(groups) != 1:
                raise MergeError(f"{path} ({model}, gate {gate}, diffusion {drain} and {source}) matches "
                                 f"{len(groups)} groups of fingers in {cell}, not 1")
            fingers = sum(int(parameters.get("ng", "1")) for *_, parameters, _ in devices[groups[0]])
            if fingers != count:
                raise MergeError(f"{path} has {count} fingers in the schematic and {fingers} in {cell}")
            unmerged.add(groups[0])

    out = [lines[header[0]]]
    for key, fingers in devices.items():
        model, length, _, gate, bulk, _ = key
        name, drain, source, first, _ = fingers[0]
        areas = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, finger_drain, finger_source, parameters, _ in fingers:
            for side, node in (("d", finger_drain), ("s", finger_source)):
                target = "d" if node == drain else "s"
                areas["a" + target] += number(parameters.get("a" + side, "0"))
                areas["p" + target] += number(parameters.get("p" + side, "0"))
        total = sum(number(parameters["w"]) for _, _, _, parameters, _ in fingers)
        count = sum(int(parameters.get("ng", "1")) for _, _, _, parameters, _ in fingers)
        extra = " ".join(f"{key}={value}" for key, value in first.items()
                         if key not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps"))
        # A device left by finger is one ng=1 finger with m, which ngspice runs as fast as the
        # merged device and exactly as Magic's separate fingers, since junctions are linear in
        # area and perimeter. Its fingers then share one mismatch draw.
        share = count if key in unmerged else 1
        size = f"w={engineering(total / count, 'u')} l={length} ng=1 m={count}" if key in unmerged else \
            f"w={engineering(total, 'u')} l={length} ng={count}"
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} {size} "
                   f"ad={engineering(areas['ad'] / share, 'p')} as={engineering(areas['as'] / share, 'p')} "
                   f"pd={engineering(areas['pd'] / share, 'u')} ps={engineering(areas['ps'] / share, 'u')} {extra}".rstrip())
    for (model, length, bend, substrate, _), parts in resistors.items():
        name, nodes, first = parts[0]
        total = sum(number(parameters["w"]) for _, _, parameters in parts)
        out.append(f"{name} {nodes[0]} {nodes[1]} {substrate} {model} l={length} w={engineering(total, 'u')} b={bend}")
    out += kept
    out.append(lines[ends[0]])
    return out


def schematic_files(cell):
    """The schematic of a cell as layout/extract.toml lists it."""
    for entry in tomllib.loads(EXTRACT_CONFIG.read_text()).get("cell", []):
        if entry["name"] == cell:
            files = entry["schematic"]
            return [ROOT / name for name in ([files] if isinstance(files, str) else files)]
    raise MergeError(f"{EXTRACT_CONFIG.name} has no cell {cell}")


def main():
    parser = argparse.ArgumentParser(description="merge the fingers of Magic's extraction")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--by-finger", action="append", default=[], metavar="NAME",
                        help="schematic instance to leave finger by finger, for example XSW (repeatable)")
    parser.add_argument("--schematic", action="append", type=Path, metavar="FILE",
                        help="schematic files to look the names up in (default: the cell's in layout/extract.toml)")
    arguments = parser.parse_args()
    source, target = arguments.extracted, arguments.merged
    if not source.is_file():
        sys.exit(f"merge_fingers: {source} is missing; run signoff extract first")
    try:
        text = source.read_text()
        schematic = None
        if arguments.by_finger:
            cell = next((line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")), None)
            if cell is None:
                raise MergeError(f"{source} holds no .subckt")
            files = arguments.schematic or schematic_files(cell)
            missing = [str(name) for name in files if not name.is_file()]
            if missing:
                raise MergeError(f"no schematic {', '.join(missing)}")
            schematic = "\n".join(name.read_text() for name in files)
        merged = merge(text, arguments.by_finger, schematic)
    except MergeError as error:
        sys.exit(f"merge_fingers: {error}")
    note = f"* generated by layout/merge_fingers.py from {source.name}: parallel fingers and resistor parts merged"
    if arguments.by_finger:
        note += f", {' '.join(arguments.by_finger)} left finger by finger"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([note] + merged) + "\n")
    print(f"merge_fingers: {sum(1 for line in merged if line[:1] in 'Xx')} devices in {target}")


if __name__ == "__main__":
    main()
