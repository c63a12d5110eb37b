"""Extracted capacitance of named nets to every other net, and the difference of two (make vco-caps)."""

import re
import sys
from collections import defaultdict
from pathlib import Path

from merge_fingers import MergeError, number


def capacitances(text, nets):
    """{net: {other net: farads}} over the capacitor lines of one subcircuit."""
    found = {net: defaultdict(float) for net in nets}
    for line in text.splitlines():
        if not re.match(r"(?i)^c\S*\s", line):
            continue
        tokens = line.split()
        if len(tokens) < 4:
            raise MergeError(f"a capacitor without two nodes and a value: {line}")
        first, second, value = tokens[1], tokens[2], number(tokens[3])
        for net, other in ((first, second), (second, first)):
            if net in found and other != net:
                found[net][other] += value
    for net, parts in found.items():
        if not parts:
            raise MergeError(f"no capacitor reaches {net}")
    return found


def report(found, parts=6):
    lines = []
    for net, others in found.items():
        ordered = sorted(others.items(), key=lambda item: -item[1])
        listed = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in ordered[:parts])
        lines.append(f"{net} {sum(others.values()) * 1e15:.2f} fF to every other net ({listed})")
    if len(found) == 2:
        (first, a), (second, b) = found.items()
        lines.append(f"{first} - {second} = {(sum(a.values()) - sum(b.values())) * 1e15:.3f} fF")
    return lines


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: net_caps.py NETLIST NET [NET ...]")
    path = Path(sys.argv[1])
    if not path.is_file():
        sys.exit(f"net_caps: {path} is missing; run make vco-extracted first")
    try:
        found = capacitances(path.read_text(), sys.argv[2:])
    except MergeError as error:
        sys.exit(f"net_caps: {error}")
    print("\n".join(report(found)))


if __name__ == "__main__":
    main()
