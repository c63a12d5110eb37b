"""SPICE netlists as the benches read them: subcircuits, their MOS devices and top-level variants."""

import re
from dataclasses import dataclass, field

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_[np]mos$")

# kit cells that hold no MOS of ours
KIT_LEAVES = {
    "cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil", "ntap1", "ptap1", "dantenna", "dpantenna",
    "sg13_hv_svaricap", "npn13g2", "npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t",
    "npn13g2v_5t", "pnpmpa", "bondpad", "schottky_nbl1", "isolbox", "ddnwpsub", "dpwdnw",
    "cparasitic", "rparasitic",
}
GROUND = "0"


class NetlistError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    text: str = ""


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    """One MOS of the flattened circuit, with its terminals as ngspice names the nodes."""
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    within: tuple = ()


def statements(text):
    """Each statement as its first and last line index and its text, continuations joined and comments dropped."""
    found = []
    for index, raw in enumerate(text.splitlines()):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise NetlistError(f"continuation with nothing to continue: {raw.strip()}")
            first, _, joined = found[-1]
            found[-1] = (first, index, joined + " " + stripped[1:].strip())
        else:
            found.append((index, index, stripped))
    return found


def logical_lines(text):
    """Lines with continuations joined, comments dropped and everything in lower case."""
    return [re.sub(r"\s*=\s*", "=", joined.lower()) for _, _, joined in statements(text)]


def element(line):
    tokens = line.split()
    name = tokens[0]
    if name[0] in "xn":
        fields = []
        for token in tokens[1:]:
            if "=" in token or token.endswith(":"):
                break
            fields.append(token)
        if len(fields) < 2:
            raise NetlistError(f"instance without nodes or subcircuit: {line}")
        return Element(name, fields[:-1], fields[-1], line)
    if name[0] == "m":
        if len(tokens) < 6:
            raise NetlistError(f"MOS line with fewer than four nodes and a model: {line}")
        return Element(name, tokens[1:5], tokens[5], line)
    return Element(name, [token for token in tokens[1:3]], "", line)


def parse(text):
    """Subcircuits by name, and the elements outside any subcircuit."""
    subcircuits, top, current = {}, [], None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {tokens[1]} opens inside {current.name}")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = Subcircuit(tokens[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            if current.name in subcircuits:
                raise NetlistError(f"subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current.elements.append(element(line))
        else:
            top.append(element(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subcircuits, top


def mos_devices(subcircuits, root):
    """Every MOS under the instance root, flattened as ngspice flattens it."""
    devices = []

    def visit(instance, path, nodes, within):
        if MOS_MODEL.match(instance.model) or instance.name[0] == "m":
            if len(nodes) != 4:
                raise NetlistError(f"MOS {path} has {len(nodes)} terminals, not 4")
            devices.append(Device(path, instance.model, *nodes, within))
            return
        if instance.model in KIT_LEAVES:
            return
        definition = subcircuits.get(instance.model)
        if definition is None:
            raise NetlistError(f"{path} instantiates {instance.model}, which no netlist defines")
        if len(definition.ports) != len(nodes):
            raise NetlistError(f"{path} gives {instance.model} {len(nodes)} nodes for {len(definition.ports)} ports")
        local = dict(zip(definition.ports, nodes))
        for child in definition.elements:
            if child.name[0] not in "xm":
                continue
            mapped = [local.get(node, GROUND if node == GROUND else f"{path}.{node}") for node in child.nodes]
            visit(child, f"{path}.{child.name}", mapped, within + (definition.name,))

    visit(root, root.name, root.nodes, ())
    if not devices:
        raise NetlistError(f"no MOS under {root.name}")
    return devices


def instance(line):
    """One instance line of a bench, such as 'xdut vdd ... hak24e'."""
    found = element(logical_lines(line)[0])
    if found.name[0] != "x":
        raise NetlistError(f"not a subcircuit instance: {line}")
    return found


def without_inductor(subcircuits, top, port, name):
    """The top level as a new subcircuit NAME, with the inductor on the net of a core's PORT taken out.

    The net left floating gets 1 Gohm to VSS, so the operating point needs no gmin stepping and
    the branch stays open at RF.
    """
    definition = subcircuits.get(top)
    if definition is None:
        raise NetlistError(f"no subcircuit {top}")
    if "vss" not in definition.ports:
        raise NetlistError(f"{top} has no VSS port")
    nets = {child.nodes[subcircuits[child.model].ports.index(port)]
            for child in definition.elements
            if child.name[0] == "x" and child.model in subcircuits and port in subcircuits[child.model].ports}
    if len(nets) != 1:
        raise NetlistError(f"{top} has {len(nets)} instances with a port {port}, not one")
    net = nets.pop()
    inductors = [child for child in definition.elements if child.model == "ind" and net in child.nodes]
    if len(inductors) != 1:
        raise NetlistError(f"{top} has {len(inductors)} inductors on {net}, not one")
    lines = [f".subckt {name} " + " ".join(definition.ports)]
    lines += [child.text for child in definition.elements if child is not inductors[0]]
    lines += [f"rdcreturn {net} vss 1g", f".ends {name}"]
    return "\n".join(lines), inductors[0]
