"""The kit's rfmode=1 card against rfmode=0 on the pair, the buffer and the switch, at the rfmode=0 trim."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import carrier
import measure
import netlist
import spice
import trim

# schematic device: extracted cell, model, gate net, and drain and source nets in either order
DEVICES = {
    "XMP": ("vco", "sg13_lv_nmos", "tankn", ("tankp", "src")),
    "XMN": ("vco", "sg13_lv_nmos", "tankp", ("tankn", "src")),
    "XM1": ("hak24e_core", "sg13_lv_nmos", "xbuf_ing", ("xbuf_mid", "vss")),
    "XM2": ("hak24e_core", "sg13_lv_nmos", "vcas", ("bufd", "xbuf_mid")),
    "XM1D": ("hak24e_core", "sg13_lv_nmos", "xbuf_ingd", ("vss", "vss")),
    "XSW": ("hak24e_core", "sg13_lv_nmos", "xsw_gate", ("drain", "vss")),
}
CARDS = (0, 1)

# The rfmode=1 tank can take over 10 ns to settle, so both cards run this long.
STOP = 20e-9
SETTLE = 17e-9

LISTED = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.nsg13_(?:lv|hv)_[np]mos\s+(?:\S+\s+){4}(\S+)", re.MULTILINE)
KIT_MODEL = re.compile(r"^(?:\S+:)?sg13g2_(?:lv|hv)_[np]mos_psp(_rf)?$")


class RfmodeError(Exception):
    pass


def with_rfmode(text, devices=DEVICES):
    """The netlist with rfmode=1 on each device, and each device's cell, instance and fingers.

    Every device must match exactly one kit MOS of its cell by model, gate and diffusion nets.
    """
    lines = text.splitlines()
    cell = None
    found = {name: [] for name in devices}
    for _, last, joined in netlist.statements(text):
        tokens = re.sub(r"\s*=\s*", "=", joined).split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            cell = tokens[1].lower()
            continue
        if keyword == ".ends":
            cell = None
            continue
        if keyword[0] != "x" or len(tokens) < 6 or not netlist.MOS_MODEL.match(tokens[5].lower()):
            continue
        drain, gate, source, _, model = (token.lower() for token in tokens[1:6])
        for name, (owner, kind, gate_net, diffusion) in devices.items():
            if (cell, model, gate) == (owner, kind, gate_net) and sorted((drain, source)) == sorted(diffusion):
                found[name].append((last, tokens))

    selected = {}
    for name, matches in found.items():
        owner, kind, gate_net, _ = devices[name]
        if len(matches) != 1:
            raise RfmodeError(f"{name}: {len(matches)} {kind} in {owner} with gate {gate_net} and its diffusion nets, not 1")
        last, tokens = matches[0]
        parameters = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
        if "rfmode" in parameters:
            raise RfmodeError(f"{name} ({tokens[0]}) already sets rfmode")
        try:
            fingers = int(float(parameters.get("ng", "1")))
        except ValueError:
            raise RfmodeError(f"{name} ({tokens[0]}) has ng={parameters['ng']}") from None
        lines[last] += " rfmode=1"
        selected[name] = (owner, tokens[0].lower(), fingers, tokens[5].lower())
    return "\n".join(lines) + "\n", selected


def device_paths(text, selected):
    """Each selected device's instance path under the bench's top level."""
    subcircuits, _ = netlist.parse(text + "\n" + (spice.CELLS / "hak24e.sp").read_text())
    devices = netlist.mos_devices(subcircuits, netlist.instance(carrier.dut()))
    paths = {}
    for name, (cell, instance, *_) in selected.items():
        matches = [device.path for device in devices
                   if device.within and device.within[-1] == cell and device.path.rsplit(".", 1)[-1] == instance]
        if len(matches) != 1:
            raise RfmodeError(f"{name} ({instance} in {cell}) appears {len(matches)} times in the circuit, not once")
        paths[name] = matches[0]
    return paths


def listed_cards(listing):
    """Whether each kit MOS in an ngspice 'listing expand' runs on the rf card, by instance path."""
    cards = {}
    for path, model in LISTED.findall(listing):
        found = KIT_MODEL.match(model)
        if not found:
            raise RfmodeError(f"the listing gives {path} the model {model}")
        cards[path] = found[1] is not None
    if not cards:
        raise RfmodeError("the listing shows no kit MOS")
    return cards


def check_cards(cards, expected):
    """The rf card must run on exactly the expected instance paths."""
    missing = sorted(path for path in expected if path not in cards)
    if missing:
        raise RfmodeError(f"the listing lacks {', '.join(missing)}")
    wrong = sorted(path for path, rf in cards.items() if rf != (path in expected))
    if wrong:
        raise RfmodeError(f"the rf card is on the wrong devices: {', '.join(wrong)}")


def check_run(card, code, vtune, paths, selected):
    """An operating point of the whole circuit: the printed netlist shows the card, and the kit's gate resistance."""
    probes = {name: f"@n.{path}.n{selected[name][3]}[lp_rg]" for name, path in paths.items()}
    control = [".control", "op", *(f"print {probe}" for probe in probes.values()), "listing expand", ".endc"]
    log = spice.run(f"cards_rf{card}", "\n".join([carrier.bench(code, vtune), *control]))
    check_cards(listed_cards(log), set(paths.values()) if card else set())
    per_finger = spice.values(log, list(probes.values()))
    return {name: per_finger[probe] / selected[name][2] for name, probe in probes.items()}


def held_figures(waves, start=SETTLE, stop=STOP):
    """Tank amplitude, and for a running tank its carrier, port power, switch gate swing and drift.

    The drift compares the tank amplitude in the two halves of the window, so a tank still
    growing or dying at the end shows as a large value.
    """
    time = waves["time"]
    tank = waves["tankp"] - waves["tankn"]
    window = time >= start
    if not np.any(window):
        raise measure.MeasureError(f"no samples after {start:.3g} s")
    amplitude = float(np.ptp(tank[window])) / 2
    if amplitude < carrier.FLOOR_V:
        return {"tank_v": amplitude}
    hertz, amplitude = measure.carrier(time, tank, start, carrier.FLOOR_V)
    middle = (start + stop) / 2
    halves = [float(np.ptp(tank[(time >= low) & (time < high)])) / 2 for low, high in ((start, middle), (middle, stop))]
    if not halves[0] > 0:
        raise measure.MeasureError(f"no tank swing between {start:.3g} and {middle:.3g} s")
    figures = carrier.operating_figures(waves, hertz, start)
    return {"f_ghz": hertz / 1e9, "pout_dbm": figures["pout_dbm"], "tank_v": amplitude,
            "gate_swing_v": figures["gate_swing_v"], "drift_pct": 100 * (halves[1] - halves[0]) / halves[0]}


def arguments(argv):
    """Code and VTUNE to hold, or two Nones for the corner's own trim."""
    parser = argparse.ArgumentParser(description="rfmode=1 against rfmode=0 at the rfmode=0 trim or a held point")
    parser.add_argument("--code", type=int, choices=range(8), help="band code to hold, with --vtune")
    parser.add_argument("--vtune", type=float, help="VTUNE in V to hold, with --code")
    found = parser.parse_args(argv)
    if (found.code is None) != (found.vtune is None):
        parser.error("--code and --vtune go together")
    if found.vtune is not None and not 0 <= found.vtune <= 1.2:
        parser.error(f"VTUNE {found.vtune} V is outside 0 to 1.2 V")
    return found.code, found.vtune


def compare(code=None, vtune=None):
    original = os.environ.get("SIGNOFF_NETLIST")
    if not original or not Path(original).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST is not set or missing; run the bench through signoff")
    if code is None:
        code, vtune, _ = trim.trim(carrier.trim_measure(), carrier.TARGET_HZ, tolerance_hz=carrier.TRIM_TOLERANCE)
    else:
        print(f"* held at code {code} and VTUNE {vtune:.4f} V without a trim", flush=True)
    spice.figure("code", code)
    spice.figure("vtune_v", vtune)

    text, selected = with_rfmode(Path(original).read_text())
    edited = spice.workdir() / "cells_rfmode1.spice"
    edited.write_text(text)
    paths = device_paths(text, selected)
    for name, path in paths.items():
        print(f"* {name} is {path}, {selected[name][2]} fingers", flush=True)

    results = {}
    for card, path in zip(CARDS, (original, str(edited))):
        os.environ["SIGNOFF_NETLIST"] = path
        for name, ohms in check_run(card, code, vtune, paths, selected).items():
            spice.figure(f"rf{card}_rg_{name.lower()}_ohm", ohms)
        waves = carrier.transient(f"held_rf{card}", carrier.bench(code, vtune), STOP, carrier.FINE_STEP)
        results[card] = held_figures(waves)
        spice.figure(f"rf{card}_running", int("f_ghz" in results[card]))
        for name, value in results[card].items():
            spice.figure(f"rf{card}_{name}", value)
    os.environ["SIGNOFF_NETLIST"] = original

    if all("f_ghz" in results[card] for card in CARDS):
        spice.figure("df_mhz", 1e3 * (results[1]["f_ghz"] - results[0]["f_ghz"]))
        spice.figure("dpout_db", results[1]["pout_dbm"] - results[0]["pout_dbm"])
    else:
        dead = [f"rfmode={card}" for card in CARDS if "f_ghz" not in results[card]]
        print(f"* dead tank with {' and '.join(dead)}: no carrier or power to compare", flush=True)


if __name__ == "__main__":
    try:
        compare(*arguments(sys.argv[1:]))
    except (RfmodeError, measure.MeasureError, trim.TrimError, spice.SimulationError, netlist.NetlistError) as error:
        sys.exit(f"rfmode: {error}")
