"""Operating point of the whole circuit: Vds against vdsat of every MOS in the bias and the buffer."""

import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import carrier  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import spice  # noqa: E402

BLOCKS = ("bias", "buffer")
# the oscillator's tail is a mirror device too; the rest of the vco is pair, varactor and switches
TAIL = ("vco", "xtail")
MARGIN_V = 0.05
# a gate this close to a rail marks an enable switch, which is meant to sit in triode
SWITCH_FRACTION = 0.9
# a conducting device that carries less than this passes a bias voltage and keeps no ratio
# (the smallest leg runs 31 uA, and off-state leakage reaches nanoamps at ff_cold)
PASS_CURRENT_A = 1e-7
BAND_CODE = 3
VTUNE = 0.6
PARAMETERS = ("vgs", "vth", "vds", "vdss", "ids")
TABLE = "headroom.json"


def block_devices(devices, blocks=BLOCKS, tail=TAIL):
    chosen = [device for device in devices if set(device.within) & set(blocks)
              or (device.within[-1:] == tail[:1] and device.path.rsplit(".", 1)[-1] == tail[1])]
    if not chosen:
        raise netlist.NetlistError(f"no MOS inside a {' or '.join(blocks)} subcircuit")
    return chosen


def probe(device, parameter):
    """The model's own operating-point value, through the device inside the kit's subcircuit."""
    return f"@n.{device.path}.n{device.model}[{parameter}]"


def converged(log):
    """ngspice quietly falls back to a transient when the operating point fails, so we refuse that."""
    if re.search(r"transient op", log, re.IGNORECASE):
        raise spice.SimulationError("the operating point did not converge and ngspice took a transient one instead")


def classify(values, vdd, tied=False, margin=MARGIN_V):
    """State and flag of one device from its polarity-corrected vgs, vth, vds and vdss.

    A device with drain and source on one net (a dummy or a varactor) has no saturation to keep,
    and neither has a conducting pass switch that carries no current (ids from the model, any sign).
    """
    headroom = values["vds"] - values["vdss"]
    if tied:
        state = "tied"
    elif values["vgs"] < values["vth"]:
        state = "off"
    elif values["vgs"] >= SWITCH_FRACTION * vdd:
        state = "switch"
    elif abs(values["ids"]) < PASS_CURRENT_A:
        state = "pass"
    elif headroom < 0:
        state = "triode"
    else:
        state = "saturation"
    return {**values, "margin": headroom, "state": state, "flag": state not in ("off", "tied", "pass") and headroom < margin}


def operating_point(devices):
    control = [".control", "op"] + [f"print {probe(device, parameter)}" for device in devices for parameter in PARAMETERS]
    log = spice.run("headroom", "\n".join([carrier.bench(BAND_CODE, VTUNE)] + control + [".endc"]))
    converged(log)
    printed = spice.values(log, [probe(device, parameter) for device in devices for parameter in PARAMETERS])
    return {device.path: {parameter: printed[probe(device, parameter)] for parameter in PARAMETERS} for device in devices}


def main():
    devices = block_devices(carrier.circuit_devices())
    vdd = spice.corner_parameter("vdd")
    found = operating_point(devices)
    rows = []
    for device in devices:
        row = classify(found[device.path], vdd, tied=device.drain == device.source)
        rows.append({"device": device.path, "block": device.within[-1], "model": device.model, **row})
        print(f"* {device.path}: {row['state']}, vds {row['vds']:.3f} V, vdsat {row['vdss']:.3f} V,"
              f" margin {1e3 * row['margin']:.0f} mV{'  under 50 mV' if row['flag'] else ''}", flush=True)
    (spice.workdir() / TABLE).write_text(json.dumps({"vdd": vdd, "rows": rows}, indent=1))

    biased = [row["margin"] for row in rows if row["state"] in ("saturation", "triode")]
    if not biased:
        raise measure.MeasureError("every device is off or a switch, so there is no bias headroom to report")
    spice.figure("margin_min_mv", 1e3 * min(biased))
    spice.figure("flagged", sum(row["flag"] for row in rows))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, netlist.NetlistError) as error:
        sys.exit(f"headroom: {error}")
