"""The six RF devices left finger by finger in the extracted blocks, as Magic extracts them."""

import os
import re
import sys
from pathlib import Path

import spice

sys.path.insert(0, str(spice.ROOT / "layout"))
import merge_fingers  # noqa: E402

# the six RF devices, each with the drawn block that holds it
DEVICES = {"XMP": "vco", "XMN": "vco", "XM1": "hak24e_core", "XM2": "hak24e_core",
           "XM1D": "hak24e_core", "XSW": "hak24e_core"}
EXTRACTED = spice.ROOT / "build" / "extracted"


def block(text, cell):
    """The lines of one .subckt ... .ends in text, and where they start and end."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(starts) != 1:
        raise spice.SimulationError(f"the netlist holds {len(starts)} subcircuits {cell}, not 1")
    ends = [index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise spice.SimulationError(f"subcircuit {cell} has no .ends")
    return lines, starts[0], ends[0]


def instances(lines):
    return sorted(" ".join(line.split()) for line in lines if line[:1].upper() == "X")


def by_finger(text, extracted, names_by_cell, schematics):
    """text with each listed cell replaced by its extraction with the named devices by finger.

    text must hold each cell as the plain merge of its extraction, so that the by-finger form
    is the same layout as the netlist it stands beside; a stale extraction fails.
    """
    for cell, names in names_by_cell.items():
        try:
            plain = merge_fingers.merge(extracted[cell])
            fingers = merge_fingers.merge(extracted[cell], names, schematics[cell])
        except merge_fingers.MergeError as error:
            raise spice.SimulationError(f"{cell}: {error}") from None
        lines, start, end = block(text, cell)
        if instances(lines[start:end + 1]) != instances(plain):
            raise spice.SimulationError(f"{cell} in the netlist is not the merged form of its extraction")
        text = "\n".join(lines[:start] + fingers + lines[end + 1:]) + "\n"
    return text


def names_by_cell(names=tuple(DEVICES)):
    chosen = {}
    for name in names:
        chosen.setdefault(DEVICES[name], []).append(name)
    return chosen


def netlist():
    """signoff's cells with all six devices by finger, written into the run folder; returns its path."""
    chosen = names_by_cell()
    extracted, schematics = {}, {}
    for cell in chosen:
        source = EXTRACTED / f"{cell}.spice"
        if not source.is_file():
            raise spice.SimulationError(f"{source} is missing; run make extracted vco-extracted")
        extracted[cell] = source.read_text()
        files = merge_fingers.schematic_files(cell)
        missing = [str(path) for path in files if not path.is_file()]
        if missing:
            raise spice.SimulationError(f"no schematic {', '.join(missing)}")
        schematics[cell] = "\n".join(path.read_text() for path in files)
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not cells or not Path(cells).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST is not set or missing; run the bench through signoff")
    target = spice.workdir() / "cells_by_finger.spice"
    target.write_text(by_finger(Path(cells).read_text(), extracted, chosen, schematics))
    return target
