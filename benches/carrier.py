"""Whole-circuit carrier benches: tx, tune, pull and start."""

import argparse
import math
import os
import re
import sys

import numpy as np

import fingers
import measure
import netlist
import spice
import trim

TARGET_HZ = 24.15e9
FLOOR_V = 0.1
BOLTZMANN = 1.380649e-23

# transient settings
STEP = 0.5e-12
FINE_STEP = 0.2e-12
PULL_STEP = FINE_STEP
TRIM_STOP = 4e-9
TRIM_SETTLE = 1.8e-9
TRIM_TOLERANCE = 10e6
TX_STOP = 5e-9
TX_SETTLE = 3e-9
KICK = 0.5e-9

# supply pushing: VDD plus and minus this fraction, code and VTUNE held
PUSH = 0.05

# pull loads: 100 ohm behind lossless 50 ohm lines at 24.15 GHz
PULL_LINES = (0, 45, 90, 135)

SAVED = ("tankp", "tankn", "rfout", "drain", "swg", "bufd", "ibuf", "idd", "ipa")

# inductors of the tx run's power split: the tank pair carries the oscillator's supply current,
# the rest lose power in their series resistance
SPLIT_INDUCTORS = {"tank_p": "xdut.xltp", "tank_n": "xdut.xltn", "feed": "xdut.xmatch.xldc",
                   "series": "xdut.xmatch.xls", "trap": "xdut.xmatch.xlp", "neut": "xdut.xln"}
SUPPLY_OHMS = 0.1
PROBES = {"tankp": "v(xdut.tankp)", "tankn": "v(xdut.tankn)", "rfout": "v(rfout)", "drain": "v(xdut.drain)",
          "swg": "v(xdut.swg)", "bufd": "v(xdut.bufd)", "ibuf": "i(l.xdut.xlbuf.l1)", "idd": "i(vdds)", "ipa": "i(vpas)"}


def tank_inductance():
    text = (spice.CELLS / "hak24e.sp").read_text()
    found = re.search(r"(?im)^XLTP\s+\S+\s+\S+\s+ind\s+l=([\d.]+)p", text)
    if not found:
        raise spice.SimulationError("no tank inductor XLTP in cells/hak24e.sp")
    return float(found[1]) * 1e-12


def kick(stop, interval=2e-12):
    """Seeded noise current across the tank, the same in every carrier bench.

    Its density is the thermal noise of the tank's parallel loss (Q of 10), white up to
    1/(2 interval), so start-up grows from a realistic level and never from round-off.
    It ends at stop because each PWL corner is a breakpoint that costs time steps.
    """
    temperature = spice.corner_parameter("temp", 27.0) + 273.15
    resistance = 2 * 10 * 2 * math.pi * TARGET_HZ * tank_inductance()
    rms = math.sqrt(4 * BOLTZMANN * temperature / resistance / (2 * interval))
    generator = np.random.default_rng(2415)
    times = np.arange(0.0, stop + interval / 2, interval)
    currents = generator.normal(0.0, rms, len(times))
    pairs = [f"{time:.4g} {current:.4g}" for time, current in zip(times, currents)]
    lines = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "ikick xdut.tankp xdut.tankn pwl(\n+ " + "\n+ ".join(lines) + " )"


def driver(pin, level):
    """A band or enable pin, driven by a kit buffer from an ideal level or waveform."""
    return f"v{pin}in {pin}_in 0 {level}\nxdrive_{pin} {pin} {pin}_in vlogic 0 sg13g2_buf_4"


def dut(top="hak24e"):
    return f"xdut vdd vddpa 0 iref vtune b2 b1 b0 en_osc en_pa rfout {top}"


def bench(code, vtune, load="rl rfout 0 50", en_osc="dc {vsupply}", en_pa="dc {vsupply}", top="hak24e", supply=1.0):
    """The whole circuit at the corner's VDD times supply, which the logic pins follow."""
    bits = [(code >> bit) & 1 for bit in (2, 1, 0)]
    pins = [driver(name, f"dc {{{bit}*vsupply}}") for name, bit in zip(("b2", "b1", "b0"), bits)]
    return "\n".join([
        f".param vsupply={{vdd*{supply:.6g}}}",
        "* supplies through 0.1 ohm",
        "vdds vdds 0 {vsupply}", "rdd vdds vdd 0.1",
        "vpas vpas 0 {vddpa}", "rpa vpas vddpa 0.1",
        "vlogic vlogic 0 {vsupply}",
        "iref vdd iref 100u",
        f"vtunes vtunes 0 {vtune:.6g}", "rtune vtunes vtune 10k",
        *pins, driver("en_osc", en_osc), driver("en_pa", en_pa),
        dut(top),
        load,
    ])


def transient(name, circuit, stop, step, noise=KICK, nodes=(), inductors=None):
    """Run and read the probes.

    Node voltages asked for go to a second table, under waves["nodes"]. Inductors asked for, as
    {key: instance path of an ind}, give their currents under waves["inductors"] and the series
    resistance that ngspice used under waves["ohms"].
    """
    table = f"{name}.txt"
    vectors = [f"v({node})" for node in nodes]
    inductors = inductors or {}
    currents = [f"i(l.{path}.l1)" for path in inductors.values()]
    resistances = [f"@r.{path}.r1[resistance]" for path in inductors.values()]
    control = [
        ".control",
        "save " + " ".join([PROBES[key] for key in SAVED] + vectors + currents),
        f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
        f"wrdata {table} " + " ".join(PROBES[key] for key in SAVED),
    ]
    if vectors or currents:
        control += ["set wr_singlescale", "set wr_vecnames"]
    if vectors:
        control.append(f"wrdata {name}_nodes.txt " + " ".join(vectors))
    if currents:
        control.append(f"wrdata {name}_inductors.txt " + " ".join(currents))
        control += [f"print {resistance}" for resistance in resistances]
    body = "\n".join([circuit, kick(noise), ".options method=trap", *control, ".endc"])
    log = spice.run(name, body)
    waves = measure.read_wrdata(spice.workdir() / table, list(SAVED))
    if vectors:
        columns = measure.read_columns(spice.workdir() / f"{name}_nodes.txt", vectors)
        waves["nodes"] = {node: columns[vector] for node, vector in zip(nodes, vectors)}
    if currents:
        columns = measure.read_columns(spice.workdir() / f"{name}_inductors.txt", currents)
        waves["inductors"] = {key: columns[current] for key, current in zip(inductors, currents)}
        ohms = spice.values(log, resistances)
        waves["ohms"] = {key: ohms[resistance] for key, resistance in zip(inductors, resistances)}
    return waves


def device_nodes(devices):
    """Every node on a terminal of the devices, ground left out."""
    return sorted({node for device in devices for node in (device.drain, device.gate, device.source, device.bulk)}
                  - {netlist.GROUND})


def frequency(code, vtune, name, stop=TRIM_STOP, settle=TRIM_SETTLE, step=STEP, load="rl rfout 0 50",
              top="hak24e", supply=1.0, devices=(), cells="", inductors=None):
    """Carrier of one whole-circuit run. cells holds subcircuits that the deck defines itself."""
    nodes = device_nodes(devices)
    if inductors:
        nodes = sorted(set(nodes) | {"xdut.drain"})
    circuit = "\n".join(part for part in (cells, bench(code, vtune, load, top=top, supply=supply)) if part)
    waves = transient(name, circuit, stop, step, nodes=nodes, inductors=inductors)
    hertz, _ = measure.carrier(waves["time"], waves["tankp"] - waves["tankn"], settle, FLOOR_V)
    return hertz, waves


def trim_measure(step=STEP):
    runs = []

    def measure_at(code, vtune):
        hertz, _ = frequency(code, vtune, f"trim{len(runs)}", step=step)
        runs.append((code, vtune, hertz))
        print(f"* trim run {len(runs)}: code {code}, vtune {vtune:.4f} V: {hertz / 1e9:.4f} GHz", flush=True)
        return hertz

    return measure_at


def operating_figures(waves, hertz, start):
    time = waves["time"]
    vdd = spice.corner_parameter("vdd")
    vddpa = spice.corner_parameter("vddpa")
    port = abs(measure.fundamental(time, waves["rfout"], hertz, start))
    pout_w = port ** 2 / 2 / 50
    supply_pa = -measure.average(time, waves["ipa"], start) * vddpa
    supply_core = -measure.average(time, waves["idd"], start) * vdd
    if supply_pa <= 0 or supply_core <= 0:
        raise measure.MeasureError(f"supply power is not positive (core {supply_core:.3g} W, output stage {supply_pa:.3g} W)")
    gate, drain, buffer = waves["swg"], waves["drain"], waves["bufd"]
    window = time >= start
    return {
        "pout_dbm": measure.power_dbm(port, 50),
        "eff_pct": 100 * pout_w / supply_pa,
        "pdc_mw": 1e3 * (supply_core + supply_pa),
        "pdc_core_mw": 1e3 * supply_core,
        "pdc_pa_mw": 1e3 * supply_pa,
        "vd_peak_v": measure.peak(time, drain, start),
        "vgs_peak_v": measure.peak(time, gate, start),
        "vgs_trough_v": measure.trough(time, gate, start),
        "vgd_peak_v": float(np.max(np.abs(drain[window] - gate[window]))),
        "vbuf_peak_v": measure.peak(time, buffer, start),
        "gate_swing_v": (measure.peak(time, gate, start) - measure.trough(time, gate, start)) / 2,
        "ibuf_ma": 1e3 * measure.average(time, waves["ibuf"], start),
    }


def power_split(waves, hertz, start, vdd, vddpa):
    """DC power of each block and the output stage's losses, in mW, from one run's currents.

    The oscillator draws its current through the tank pair, the buffer through its load, and the
    bias takes the rest of the core supply. At the drain every path but the switch is measured,
    so the switch's dissipation is what the balance leaves. The neutralization branch is fed from
    both gate and drain, and only the drain's share counts against the output stage.
    """
    time = waves["time"]
    currents = waves["inductors"]

    def mean(values):
        return measure.average(time, values, start)

    def loss(key):
        return mean(currents[key] ** 2) * waves["ohms"][key]

    core = -mean(waves["idd"]) * vdd
    oscillator = mean(currents["tank_p"] + currents["tank_n"]) * vdd
    buffer = mean(waves["ibuf"]) * vdd
    supply_pa = -mean(waves["ipa"]) * vddpa
    port = abs(measure.fundamental(time, waves["rfout"], hertz, start)) ** 2 / 2 / 50
    # the branch current flows from the gate side into the drain node
    neutralization_drain = -mean(waves["nodes"]["xdut.drain"] * currents["neut"])
    figures = {
        "pdc_osc_mw": oscillator,
        "pdc_buf_mw": buffer,
        "pdc_bias_mw": core - oscillator - buffer,
        "loss_feed_mw": loss("feed"),
        "loss_series_mw": loss("series"),
        "loss_trap_mw": loss("trap"),
        "loss_neut_mw": loss("neut"),
        "neut_from_drain_mw": neutralization_drain,
        "loss_supply_mw": mean(waves["ipa"] ** 2) * SUPPLY_OHMS,
    }
    figures["loss_switch_mw"] = (supply_pa - port - figures["loss_feed_mw"] - figures["loss_series_mw"]
                                 - figures["loss_trap_mw"] - neutralization_drain - figures["loss_supply_mw"])
    if not (oscillator > 0 and buffer > 0 and figures["pdc_bias_mw"] > 0):
        raise measure.MeasureError(f"a block's DC power is not positive (oscillator {oscillator:.3g} W, buffer {buffer:.3g} W,"
                                   f" bias {figures['pdc_bias_mw']:.3g} W)")
    return {name: 1e3 * value for name, value in figures.items()}


def harmonics_dbc(waves, hertz, start):
    """Second and third harmonic at the port against the carrier."""
    time, port = waves["time"], waves["rfout"]
    carrier_v = abs(measure.harmonic(time, port, hertz, 1, start))
    return {f"h{order}_dbc": 20 * math.log10(max(abs(measure.harmonic(time, port, hertz, order, start)), 1e-15) / carrier_v)
            for order in (2, 3)}


def circuit_devices():
    """Every MOS of the whole circuit under test, from the netlists this run simulates."""
    subcircuits, _ = netlist.parse(spice.netlist_text())
    return netlist.mos_devices(subcircuits, netlist.instance(dut()))


def stress(waves, devices):
    """Largest stress of the run on each terminal pair, each as (volts, device)."""
    terminals = [(device.path, device.drain, device.gate, device.source, device.bulk) for device in devices]
    worst = measure.device_stress(waves["nodes"], terminals)
    return {f"{key}_max_v": worst[key] for key in measure.STRESS_TERMINALS}


def worst_stress(runs):
    """The worst of several runs' stress, each figure with its device and run name."""
    if not runs:
        raise measure.MeasureError("no runs to take the worst stress of")
    worst = {}
    for run, figures in runs.items():
        for name, (value, device) in figures.items():
            if name not in worst or value > worst[name][0]:
                worst[name] = (value, device, run)
    return worst


def held_stress(worst):
    """The largest of the held terminal pairs, with its pair, device and run."""
    held = [(worst[f"{key}_max_v"], key) for key in measure.HELD_TERMINALS if f"{key}_max_v" in worst]
    if len(held) != len(measure.HELD_TERMINALS):
        raise measure.MeasureError("the stress of a held terminal pair is missing")
    (value, device, run), key = max(held, key=lambda item: item[0][0])
    return value, key, device, run


def print_stress(worst):
    for name, (value, device, run) in worst.items():
        print(f"* {name} {value:.4g} V at {device} in {run}", flush=True)
        spice.figure(name, value)
    value, key, device, run = held_stress(worst)
    print(f"* largest held stress: {key} {value:.4g} V at {device} in {run}", flush=True)
    spice.figure("stress_max_v", value)


def pushing(low_hz, high_hz, vdd):
    """MHz per volt from the carriers at VDD times 1 - PUSH and 1 + PUSH."""
    if not vdd > 0:
        raise measure.MeasureError(f"VDD of {vdd} V gives no pushing")
    return (high_hz - low_hz) / (2 * PUSH * vdd) / 1e6


def tx_figures(code, vtune):
    """The 5 ns run at the fine step: carrier, power, power split, harmonics and stress."""
    devices = circuit_devices()
    hertz, waves = frequency(code, vtune, "tx", TX_STOP, TX_SETTLE, step=FINE_STEP, devices=devices,
                             inductors=SPLIT_INDUCTORS)
    spice.figure("code", code)
    spice.figure("vtune_v", vtune)
    spice.figure("f_ghz", hertz / 1e9)
    _, amplitude = measure.carrier(waves["time"], waves["tankp"] - waves["tankn"], TX_SETTLE, FLOOR_V)
    spice.figure("tank_amplitude_v", amplitude)
    settled = waves["time"] >= TX_SETTLE
    spice.figure("tank_peak_v", float(np.maximum(waves["tankp"], waves["tankn"])[settled].max()))
    for name, value in operating_figures(waves, hertz, TX_SETTLE).items():
        spice.figure(name, value)
    vdd, vddpa = spice.corner_parameter("vdd"), spice.corner_parameter("vddpa")
    for name, value in {**power_split(waves, hertz, TX_SETTLE, vdd, vddpa), **harmonics_dbc(waves, hertz, TX_SETTLE)}.items():
        spice.figure(name, value)
    print_stress(worst_stress({"tx": stress(waves, devices)}))


def push_figures(code, vtune):
    """Pushing from two short runs at the fine step."""
    low, _ = frequency(code, vtune, "push_low", step=FINE_STEP, supply=1 - PUSH)
    high, _ = frequency(code, vtune, "push_high", step=FINE_STEP, supply=1 + PUSH)
    spice.figure("f_vdd_low_ghz", low / 1e9)
    spice.figure("f_vdd_high_ghz", high / 1e9)
    spice.figure("push_mhz_v", pushing(low, high, spice.corner_parameter("vdd")))


def tx():
    sample = spice.mismatch_seed()
    code, vtune, _ = trim.trim(trim_measure(), TARGET_HZ, tolerance_hz=TRIM_TOLERANCE)
    tx_figures(code, vtune)

    # The mismatch samples leave pushing out, because only output power is judged there.
    if sample is None:
        push_figures(code, vtune)
    else:
        print(f"* mismatch sample {sample}: no pushing runs", flush=True)


def tune():
    measure_at = trim.cached(trim_measure())
    code, _ = trim.pick_code(measure_at, TARGET_HZ)
    step = trim.band_step(measure_at, code)
    devices = circuit_devices()
    low, low_waves = frequency(code, 0.0, "tune_low", step=FINE_STEP, devices=devices)
    high, high_waves = frequency(code, 1.2, "tune_high", step=FINE_STEP, devices=devices)
    spice.figure("code", code)
    spice.figure("fmin_ghz", min(low, high) / 1e9)
    spice.figure("fmax_ghz", max(low, high) / 1e9)
    spice.figure("tune_gain_ghz_v", (high - low) / 1.2 / 1e9)
    # the chosen code must reach one band step and the channel, so a neighbour can take over
    spice.figure("band_step_ghz", step / 1e9)
    spice.figure("range_margin_ghz", (abs(high - low) - step - trim.CHANNEL_HZ) / 1e9)
    print_stress(worst_stress({"tune_low": stress(low_waves, devices), "tune_high": stress(high_waves, devices)}))


def line(degrees, termination, node="rfout", suffix=""):
    """A termination behind a lossless 50 ohm line of so many degrees at 24.15 GHz."""
    if degrees == 0:
        return f"rl{suffix} {node} 0 {termination}"
    delay = degrees / 360 / TARGET_HZ
    return f"tline{suffix} {node} 0 far{suffix} 0 z0=50 td={delay:.6g}\nrl{suffix} far{suffix} 0 {termination}"


def reflections():
    """Reflection of each pull load at 24.15 GHz, from an AC run of the load alone."""
    parts, names = [], []
    for degrees in PULL_LINES:
        node = f"p{degrees}"
        parts += [f"iac{degrees} 0 {node} dc 0 ac 1", line(degrees, 100, node, str(degrees))]
        names.append(node)
    control = [".control", f"ac lin 1 {TARGET_HZ:.6g} {TARGET_HZ:.6g}"]
    for node in names:
        control += [f"let z_{node} = v({node})", f"let g_{node} = (z_{node} - 50) / (z_{node} + 50)",
                    f"print mag(g_{node}) cph(g_{node})"]
    text = spice.run("pull_loads", "\n".join(parts + control + [".endc"]))
    found = {}
    for node in names:
        printed = spice.values(text, [f"mag(g_{node})", f"cph(g_{node})"])
        found[node] = (printed[f"mag(g_{node})"], math.degrees(printed[f"cph(g_{node})"]))
    return found


def control_top():
    """The top level without L_n, as a subcircuit for the deck, and the name of the inductor taken out."""
    subcircuits, _ = netlist.parse(spice.netlist_text())
    text, inductor = netlist.without_inductor(subcircuits, "hak24e", "neut", "hak24e_noln")
    return text, inductor.name


def pull(step=PULL_STEP):
    code, vtune, _ = trim.trim(trim_measure(), TARGET_HZ, tolerance_hz=TRIM_TOLERANCE)
    for node, (magnitude, phase) in reflections().items():
        spice.figure(f"gamma_{node}_mag", magnitude)
        spice.figure(f"gamma_{node}_deg", phase)
    devices = circuit_devices()
    noln, removed = control_top()

    def run(name, load, **options):
        return frequency(code, vtune, name, TX_STOP, TX_SETTLE, step, load, **options)

    reference, _ = run("pull_50", "rl rfout 0 50")
    # same load through a matched line: a different circuit and time grid for the same answer
    repeat, _ = run("pull_50_line", line(90, 50))
    shifts, figures, stresses = {}, [], {}
    for degrees in PULL_LINES:
        hertz, waves = run(f"pull_{degrees}", line(degrees, 100), devices=devices)
        shifts[degrees] = hertz - reference
        figures.append(operating_figures(waves, hertz, TX_SETTLE))
        stresses[f"pull_{degrees}"] = stress(waves, devices)

    # control: the same trim with L_n taken out, against its own 50 ohm run
    print(f"* control runs without {removed}", flush=True)
    control_options = {"top": "hak24e_noln", "cells": noln}
    control_reference, _ = run("pull_noln_50", "rl rfout 0 50", **control_options)
    control_shifts = {}
    for degrees in PULL_LINES:
        hertz, _ = run(f"pull_noln_{degrees}", line(degrees, 100), **control_options)
        control_shifts[degrees] = hertz - control_reference

    for degrees in PULL_LINES:
        spice.figure(f"shift_{degrees}_mhz", shifts[degrees] / 1e6)
        spice.figure(f"shift_noln_{degrees}_mhz", control_shifts[degrees] / 1e6)
    largest = max(abs(shift) for shift in shifts.values())
    largest_control = max(abs(shift) for shift in control_shifts.values())
    spice.figure("code", code)
    spice.figure("vtune_v", vtune)
    spice.figure("step_ps", step * 1e12)
    spice.figure("f50_ghz", reference / 1e9)
    spice.figure("f50_noln_ghz", control_reference / 1e9)
    spice.figure("floor_mhz", abs(repeat - reference) / 1e6)
    spice.figure("shift_mhz", largest / 1e6)
    spice.figure("shift_noln_mhz", largest_control / 1e6)
    if largest == 0:
        raise measure.MeasureError("every shift is exactly zero, so the loads never reached the oscillator")
    spice.figure("noln_ratio", largest_control / largest)

    # worst case over the four mismatched loads
    for name in ("vd_peak_v", "vgd_peak_v", "vgs_peak_v", "vbuf_peak_v"):
        spice.figure(f"{name[:-2]}_vswr_v", max(each[name] for each in figures))
    spice.figure("gate_swing_vswr_v", min(each["gate_swing_v"] for each in figures))
    spice.figure("ibuf_vswr_ma", min(each["ibuf_ma"] for each in figures))
    print_stress(worst_stress(stresses))


START_EDGE = 0.3e-9
START_STOP = 5.8e-9
START_SETTLE = 1.0e-9
START_CODE = 3
START_VTUNE = 0.6


def startup_figures(time, tank, edge=START_EDGE, stop=START_STOP, settle=START_SETTLE):
    """Start-up figures of one run, or for a tank that is not running at the end a lower bound.

    A tank under the floor over the last settle window never reached a final amplitude, so it has
    no frequency or amplitude to report, but its start-up time exceeds the whole observed window,
    which is longer than the 5 ns limit. We print that bound so the row fails by value: an error
    exit would leave signoff with no figure at all.
    """
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    after = time >= edge
    if not np.any(after):
        raise measure.MeasureError(f"no samples after the enable edge at {edge:.3g} s")
    if np.abs(tank[time >= stop - settle]).max() < FLOOR_V:
        return {"t90_ns": (time[-1] - edge) * 1e9}, True
    hertz, amplitude = measure.carrier(time, tank, stop - settle, FLOOR_V, min_crossings=20)
    t90 = measure.startup_time(time, tank, hertz, edge, settle, FLOOR_V)
    return {"f_ghz": hertz / 1e9, "amplitude_v": amplitude, "t90_ns": t90 * 1e9}, False


def start():
    """Start-up at the corner's own trim, from fully disabled, with the stress over the enable transient."""
    # A tank that is dead with EN_OSC held high cannot be trimmed. Start-up then runs at the
    # middle of the bank, so the row fails on its own figure rather than on a missing one.
    try:
        code, vtune, _ = trim.trim(trim_measure(), TARGET_HZ, tolerance_hz=TRIM_TOLERANCE)
    except (trim.TrimError, measure.MeasureError) as error:
        print(f"* no trim ({error}): start runs at code {START_CODE} and VTUNE {START_VTUNE} V", flush=True)
        code, vtune = START_CODE, START_VTUNE
    devices = circuit_devices()
    nodes = device_nodes(devices)
    enable = f"pwl(0 0 {START_EDGE:.4g} 0 {START_EDGE + 20e-12:.4g} {{vsupply}})"
    waves = transient("start", bench(code, vtune, en_osc=enable, en_pa="dc 0"), START_STOP, STEP, START_EDGE + KICK,
                      nodes=nodes)
    figures, dead = startup_figures(waves["time"], waves["tankp"] - waves["tankn"])
    if dead:
        print(f"* dead tank: under {FLOOR_V} V for the whole run, so t90_ns is only a lower bound", flush=True)
    spice.figure("code", code)
    spice.figure("vtune_v", vtune)
    for name, value in figures.items():
        spice.figure(name, value)
    tank = np.maximum(waves["tankp"], waves["tankn"])
    spice.figure("tank_peak_v", float(tank[waves["time"] >= START_EDGE].max()))
    print_stress(worst_stress({"start": stress(waves, devices)}))


def by_finger():
    """tx's trim and 5 ns run with the six RF devices finger by finger, without the pushing runs."""
    os.environ["SIGNOFF_NETLIST"] = str(fingers.netlist())
    code, vtune, _ = trim.trim(trim_measure(), TARGET_HZ, tolerance_hz=TRIM_TOLERANCE)
    tx_figures(code, vtune)


BENCHES = {"tx": tx, "tune": tune, "pull": pull, "start": start, "by_finger": by_finger}

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="whole-circuit carrier benches")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--step", type=float, help="pull only: maximum step of the held runs in ps")
    arguments = parser.parse_args()
    if arguments.step is not None and arguments.bench != "pull":
        parser.error("--step is for pull only")
    try:
        if arguments.step is not None:
            pull(arguments.step * 1e-12)
        else:
            BENCHES[arguments.bench]()
    except (measure.MeasureError, trim.TrimError, spice.SimulationError, netlist.NetlistError) as error:
        sys.exit(f"{arguments.bench}: {error}")
