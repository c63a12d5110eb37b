"""Real-number model benches: block runs give the model's parameters, Icarus and Verilator run it."""

import argparse
import collections
import dataclasses
import math
import subprocess
import sys
import types
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import carrier
import measure
import netlist
import output_stage
import sequence
import spice
import trim

MODEL = spice.ROOT / "model" / "hak24e_model.sv"
TOP = "hak24e"

# varactor table of the model, VTUNE 0 to 1.2 V
VTUNE_STEP = 0.3
VTUNE_POINTS = 5

# time the model bench gives the oscillator after EN_OSC before it raises EN_PA, in T90s
MODEL_SETTLE = 20

# the specification's supply ranges with their middles, the grid the model is judged on
VDD_LEVELS = (1.08, 1.2, 1.32)
VDDPA_LEVELS = (0.34, 0.36, 0.38)
VDD_RANGE = (VDD_LEVELS[0], VDD_LEVELS[-1])
VDDPA_RANGE = (VDDPA_LEVELS[0], VDDPA_LEVELS[-1])

# VTUNE of the judged band point, halfway between two points of the varactor table
OFFGRID_VTUNE = 0.45

# drain harmonics of the periodic solution
HARMONICS = 10

# DC sweep of the switch: gate and drain levels in volts, first, last and step
GATE_SWEEP = (0.0, 1.6, 0.025)
DRAIN_SWEEP = (-0.4, 1.6, 0.025)

# EN_PA edges of the output stage's enable run, in seconds
PA_RISE = 1e-9
PA_HIGH = 60e-9
PA_AFTER = 10e-9
PA_STEP = 1e-12
PA_SETTLE_GAP = 10e-9

# code and VTUNE of model_match, which runs without a trim
MATCH_CODE = 3
MATCH_VTUNE = 0.6

SIMULATORS = ("icarus", "verilator")
MODEL_FIGURES = ("freq_hz", "pout_w", "pout_dbm", "eff_pct", "t90_ns", "pa_on_ns", "pa_off_ns",
                 "off_pout_dbm", "off_envelope")


class ModelError(Exception):
    pass


# ---- circuit variants ----

def _renamed(child, renames):
    """An element's line with its nodes renamed."""
    tokens = child.text.split()
    count = len(child.nodes)
    nodes = [renames.get(node, node) for node in tokens[1:1 + count]]
    return " ".join([tokens[0], *nodes, *tokens[1 + count:]])


def variant(subcircuits, top, name, drop, join=None):
    """The top level as subcircuit NAME, without the instances of the models in drop.

    An inductor or wire capacitor left on a net that no other element of the variant or port
    of the top level touches goes too (the tank inductors and the centre tap's wire load
    without their oscillator). join maps a dropped model
    to two of its ports: the net on the first is renamed to the net on the second, so the
    variant holds that node at the other (the switch drain at the output supply, without the
    match).
    """
    definition = subcircuits.get(top)
    if definition is None:
        raise netlist.NetlistError(f"no subcircuit {top}")
    join = join or {}
    dropped = [child for child in definition.elements if child.model in drop]
    if {child.model for child in dropped} != set(drop):
        missing = set(drop) - {child.model for child in dropped}
        raise netlist.NetlistError(f"{top} holds no instance of {', '.join(sorted(missing))}")

    renames = {}
    for child in dropped:
        if child.model in join:
            ports = subcircuits[child.model].ports
            first, second = join[child.model]
            if first not in ports or second not in ports:
                raise netlist.NetlistError(f"{child.model} has no port {first if first not in ports else second}")
            renames[child.nodes[ports.index(first)]] = child.nodes[ports.index(second)]

    def passive(child):
        return child.model == "ind" or child.name[0] == "c"

    kept = [child for child in definition.elements if child.model not in drop]
    while True:
        used = set(definition.ports)
        for child in kept:
            if not passive(child):
                used.update(renames.get(node, node) for node in child.nodes)
        dangling = [child for child in kept
                    if passive(child) and any(renames.get(node, node) not in used for node in child.nodes)]
        if not dangling:
            break
        kept = [child for child in kept if child not in dangling]

    lines = [f".subckt {name} " + " ".join(definition.ports)]
    lines += [_renamed(child, renames) for child in kept]
    lines.append(f".ends {name}")
    return "\n".join(lines)


def variants():
    """The oscillator with its next stages and the drain held at VDDPA, the output stage alone,
    and the buffer and switch alone."""
    subcircuits, _ = netlist.parse(spice.netlist_text())
    oscillator = variant(subcircuits, TOP, "hak24e_osc", ("match",), join={"match": ("drain", "vddpa")})
    output = variant(subcircuits, TOP, "hak24e_out", ("vco",))
    switch = variant(subcircuits, TOP, "hak24e_sw", ("vco", "match"))
    return {"hak24e_osc": oscillator, "hak24e_out": output, "hak24e_sw": switch}, subcircuits


# ---- block runs ----

def oscillator_run(cells, code, vtune, name, stop=carrier.TRIM_STOP, step=carrier.STEP, supply=1.0,
                   en_osc="dc {vsupply}", en_pa="dc {vsupply}", noise=carrier.KICK):
    """Tank voltages of one oscillator run: time, tank P and tank N."""
    circuit = carrier.bench(code, vtune, en_osc=en_osc, en_pa=en_pa, top="hak24e_osc", supply=supply)
    table = f"{name}.txt"
    control = [".control", "save v(xdut.tankp) v(xdut.tankn)", f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
               f"wrdata {table} v(xdut.tankp) v(xdut.tankn)", ".endc"]
    spice.run(name, "\n".join([cells, circuit, carrier.kick(noise), ".options method=trap", *control]))
    waves = measure.read_wrdata(spice.workdir() / table, ["tankp", "tankn"])
    return waves["time"], waves["tankp"], waves["tankn"]


def oscillator_frequency(cells, code, vtune, name, **options):
    time, tankp, tankn = oscillator_run(cells, code, vtune, name, **options)
    hertz, _ = measure.carrier(time, tankp - tankn, carrier.TRIM_SETTLE, carrier.FLOOR_V)
    return hertz


def tank_sides(time, tankp, tankn, hertz, start):
    """Mean and fundamental peak of each tank node after start."""
    return {side: (measure.average(time, wave, start), abs(measure.fundamental(time, wave, hertz, start)))
            for side, wave in (("p", tankp), ("n", tankn))}


def oscillator_operating(cells, code, vtune, supply=1.0, name="model_osc"):
    """Frequency, differential amplitude and each tank node's level and swing, settled."""
    time, tankp, tankn = oscillator_run(cells, code, vtune, name, stop=carrier.TX_STOP, supply=supply)
    hertz, amplitude = measure.carrier(time, tankp - tankn, carrier.TX_SETTLE, carrier.FLOOR_V)
    return hertz, amplitude, tank_sides(time, tankp, tankn, hertz, carrier.TX_SETTLE)


def oscillator_start(cells, code, vtune):
    """T90 and the envelope at the enable edge as a fraction of the final one, EN_PA low."""
    edge = carrier.START_EDGE
    enable = f"pwl(0 0 {edge:.4g} 0 {edge + 20e-12:.4g} {{vsupply}})"
    time, tankp, tankn = oscillator_run(cells, code, vtune, "model_start", stop=carrier.START_STOP,
                                        en_osc=enable, en_pa="dc 0", noise=edge + carrier.KICK)
    tank = tankp - tankn
    figures, dead = carrier.startup_figures(time, tank)
    if dead:
        raise ModelError("the oscillator did not start in the start-up run")
    return figures["t90_ns"] * 1e-9, start_level(time, tank, figures["f_ghz"] * 1e9, edge)


def start_level(time, tank, hertz, edge, settle=carrier.START_SETTLE):
    """Envelope in the first period after the edge over the settled envelope."""
    times, amplitudes = measure.envelope(time, tank, hertz, start=edge)
    settled = amplitudes[times >= np.asarray(time)[-1] - settle]
    if len(settled) == 0:
        raise ModelError("no settled period to take the final envelope from")
    level = amplitudes[0] / settled.mean()
    if not 0 < level < 0.1:
        raise ModelError(f"envelope at the edge is {level:.3g} of its final value, not between 0 and 0.1")
    return float(level)


def tank_sources(hertz, sides):
    """Bench sources in place of the tank: each node's level and fundamental, in antiphase.

    Both start at their mean with no step, because a step into the buffer's coupling
    capacitors takes over 10 ns to die away (the gate swing was 15% short at 5 ns).
    """
    lines = []
    for side, phase in (("p", 0), ("n", 180)):
        mean, swing = sides[side]
        lines.append(f"vtank{side} xdut.tank{side} 0 dc {mean:.6g} sin({mean:.6g} {swing:.6g} {hertz:.6g} 0 0 {phase})")
    return "\n".join(lines)


def drive_run(cells, hertz, sides, supply=1.0, name="model_drive"):
    """Mean and fundamental peak of the switch gate, the buffer driven at the tank's level.

    The drain keeps its match. Held at VDDPA instead, its swing no longer reaches the gate
    through the switch's capacitances, and the gate swung 0.50 V in place of 0.42 V at tt.
    """
    circuit = carrier.bench(0, 0.0, top="hak24e_out", supply=supply)
    waves = carrier.transient(name, "\n".join([cells, circuit, tank_sources(hertz, sides)]), carrier.TX_STOP, carrier.STEP)
    time, gate = waves["time"], waves["swg"]
    return measure.average(time, gate, carrier.TX_SETTLE), abs(measure.fundamental(time, gate, hertz, carrier.TX_SETTLE))


def enable_run(cells, hertz, sides):
    """On and off delays of the output stage's port power after EN_PA edges, the tank driven."""
    fall = PA_RISE + PA_HIGH
    pulse = f"pwl(0 0 {PA_RISE:.4g} 0 {PA_RISE + 20e-12:.4g} {{vsupply}} {fall:.4g} {{vsupply}} {fall + 20e-12:.4g} 0)"
    circuit = carrier.bench(0, 0.0, top="hak24e_out", en_pa=pulse)
    waves = carrier.transient("model_enable", "\n".join([cells, circuit, tank_sources(hertz, sides)]), fall + PA_AFTER, PA_STEP)
    mids, powers = sequence.period_powers(waves["time"], waves["rfout"], hertz, 0.0)
    return enable_delays(mids, powers, PA_RISE + 10e-12, fall + 10e-12)


def enable_delays(mids, powers, rise, fall, on=0.9, off=0.1):
    """Seconds from the rising edge to on times the settled power, and from the falling edge to off times it.

    The settled power is the one just before the falling edge, and must have moved by no more
    than 0.2 dB over the PA_SETTLE_GAP before it.
    """
    mids = np.asarray(mids, dtype=float)
    powers = np.asarray(powers, dtype=float)
    if not rise < fall:
        raise ModelError(f"EN_PA falls at {fall * 1e9:.4g} ns, not after it rises at {rise * 1e9:.4g} ns")
    high = (mids > rise) & (mids < fall)
    if np.count_nonzero(high) < 2 or not np.any(mids > fall):
        raise ModelError("the run holds too few periods between the edges or after the fall")
    final = sequence.settled_power(mids[high], powers[high], gap=PA_SETTLE_GAP)
    on_delay = sequence.rise_time(mids[high], powers[high], final, on) - rise

    last = np.nonzero(high)[0][-1]
    after = np.arange(last, len(mids))
    below = np.nonzero(powers[after] < off * final)[0]
    if len(below) == 0:
        raise ModelError(f"the port power never falls under {100 * off:.0f} % after EN_PA falls")
    k = after[below[0]]
    if k == last:
        raise ModelError("the port power had fallen before EN_PA did")
    level = off * final
    crossing = mids[k - 1] + (powers[k - 1] - level) * (mids[k] - mids[k - 1]) / (powers[k - 1] - powers[k])
    return on_delay, float(crossing - fall)


def sweep(first, last, step):
    return first + step * np.arange(round((last - first) / step) + 1)


def channel_run(cells):
    """Channel current of the switch over gate and drain levels, both held by bench sources."""
    circuit = carrier.bench(0, 0.0, top="hak24e_sw")
    gates, drains = sweep(*GATE_SWEEP), sweep(*DRAIN_SWEEP)
    body = "\n".join([
        cells, circuit,
        "vtankp xdut.tankp 0 {vdd*0.65}",
        "vtankn xdut.tankn 0 {vdd*0.65}",
        "vgate xdut.swg 0 0",
        "vdrain xdut.drain 0 0",
        ".control",
        f"dc vdrain {DRAIN_SWEEP[0]} {DRAIN_SWEEP[1]} {DRAIN_SWEEP[2]} vgate {GATE_SWEEP[0]} {GATE_SWEEP[1]} {GATE_SWEEP[2]}",
        "let channel_a = -i(vdrain)",
        "wrdata model_channel.txt channel_a",
        ".endc",
    ])
    spice.run("model_channel", body)
    return channel_table(spice.workdir() / "model_channel.txt", gates, drains)


def channel_table(path, gates, drains):
    """The switch's channel from the sweep's table: drain level and current, one gate level after another."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines() if path.is_file() else [], 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path} line {number} is not numeric: {line.strip()}") from None
        if len(rows[-1]) != 2:
            raise ModelError(f"{path} line {number} has {len(fields)} columns, expected 2")
    if len(rows) != len(gates) * len(drains):
        raise ModelError(f"{path} holds {len(rows)} points, the sweep has {len(gates) * len(drains)}")
    table = np.array(rows)
    if not np.allclose(table[:, 0], np.tile(drains, len(gates)), atol=1e-9):
        raise ModelError(f"{path} does not step the drain through {drains[0]:.3g} to {drains[-1]:.3g} V for each gate level")
    try:
        return output_stage.Channel(gates, drains, table[:, 1].reshape(len(gates), len(drains)))
    except output_stage.StageError as error:
        raise ModelError(f"{path}: {error}") from None


def harmonic_table(path, hertz, names):
    """Complex AC results at the carrier's harmonics, each name written as its real and imaginary part."""
    columns = [part for name in names for part in (f"{name}_re", f"{name}_im")]
    waves = measure.read_wrdata(path, columns)
    expected = hertz * np.arange(1, len(waves["time"]) + 1)
    if len(waves["time"]) != HARMONICS or not np.allclose(waves["time"], expected, rtol=1e-6):
        raise ModelError(f"{path} is not at the first {HARMONICS} harmonics of {hertz / 1e9:.4g} GHz")
    return {name: waves[f"{name}_re"] + 1j * waves[f"{name}_im"] for name in names}


def sweep_harmonics(hertz):
    return f"ac lin {HARMONICS} {hertz:.9g} {HARMONICS * hertz:.9g}"


def switch_run(cells, hertz, gate_v, drain_v, channel):
    """Admittance of everything at the drain but the channel, at each harmonic of the carrier.

    The gate and drain are held at their DC levels; the channel's own conductance there, from
    the DC sweep, is taken off, since the periodic solution carries the channel itself.
    """
    circuit = carrier.bench(0, 0.0, top="hak24e_sw")
    body = "\n".join([
        cells, circuit,
        "vtankp xdut.tankp 0 {vdd*0.65}",
        "vtankn xdut.tankn 0 {vdd*0.65}",
        f"vgate xdut.swg 0 {gate_v:.6g}",
        f"vdrain hold 0 {drain_v:.6g}",
        "lhold hold xdut.drain 1u",
        "idrive 0 xdut.drain dc 0 ac 1",
        ".control",
        sweep_harmonics(hertz),
        "wrdata model_switch_ac.txt real(v(xdut.drain)) imag(v(xdut.drain))",
        ".endc",
    ])
    spice.run("model_switch_ac", body)
    impedance = harmonic_table(spice.workdir() / "model_switch_ac.txt", hertz, ["drain"])["drain"]
    return 1 / impedance - channel.conductance(gate_v, drain_v)


def match_line(subcircuits, nodes):
    """An instance of the match with its ports mapped by name."""
    definition = subcircuits.get("match")
    if definition is None:
        raise netlist.NetlistError("no subcircuit match")
    if sorted(definition.ports) != sorted(nodes):
        raise netlist.NetlistError(f"match has the ports {' '.join(definition.ports)}, expected {' '.join(sorted(nodes))}")
    return "xmatch " + " ".join(nodes[port] for port in definition.ports) + " match"


def match_run(subcircuits, hertz):
    """The match alone, with the bench's supply resistance.

    Gives its admittance at the drain at each harmonic, the drain impedance and port voltage
    per ampere at the carrier, and the DC resistance from the supply to the drain.
    """
    line = match_line(subcircuits, {"vddpa": "vddpa", "vss": "0", "drain": "drain", "rfout": "rfout"})
    body = "\n".join([
        line,
        "vpas vpas 0 {vddpa}",
        f"rpa vpas vddpa {carrier.SUPPLY_OHMS}",
        "rl rfout 0 50",
        "idrive 0 drain dc 10m ac 1",
        ".control",
        "op",
        "let feed_ohm = (v(drain) - v(vpas)) / 10m",
        "print feed_ohm",
        sweep_harmonics(hertz),
        "wrdata model_match_ac.txt real(v(drain)) imag(v(drain)) real(v(rfout)) imag(v(rfout))",
        ".endc",
    ])
    feed = spice.values(spice.run("model_match_ac", body), ["feed_ohm"])["feed_ohm"]
    if not feed > 0:
        raise ModelError(f"the feed's DC resistance is {feed:.4g} ohm")
    found = harmonic_table(spice.workdir() / "model_match_ac.txt", hertz, ["drain", "port"])
    return {"admittances": 1 / found["drain"], "impedance": complex(found["drain"][0]),
            "port_v": complex(found["port"][0]), "feed_ohm": feed}


def network(impedance, port_volts, load=50.0):
    """Parallel load resistance at the drain and the share of the drain's power that reaches the port.

    The drive is 1 A into the drain, so the drain takes Re(Z)/2 and the port |V|^2/(2 R_L).
    """
    if not impedance.real > 0:
        raise ModelError(f"the match shows the drain {impedance:.4g} ohm, with no positive real part")
    admittance = 1 / impedance
    efficiency = abs(port_volts) ** 2 / load / impedance.real
    if not 0 < efficiency <= 1:
        raise ModelError(f"match efficiency {efficiency:.4g} is not between 0 and 1")
    return 1 / admittance.real, efficiency


def circuit_point(code, vtune, vdd, vddpa, name):
    """Carrier and waveforms of the whole circuit at the trim, with VDD and VDDPA set."""
    circuit = carrier.bench(code, vtune, supply=vdd / spice.corner_parameter("vdd"))
    held = "vpas vpas 0 {vddpa}"
    if circuit.count(held) != 1:
        raise ModelError(f"the carrier bench no longer sets VDDPA as '{held}'")
    circuit = circuit.replace(held, f"vpas vpas 0 {vddpa:.6g}")
    waves = carrier.transient(name, circuit, carrier.TX_STOP, carrier.STEP)
    hertz, _ = measure.carrier(waves["time"], waves["tankp"] - waves["tankn"], carrier.TX_SETTLE, carrier.FLOOR_V)
    return hertz, waves


def port_dbm(waves, hertz):
    return measure.power_dbm(abs(measure.fundamental(waves["time"], waves["rfout"], hertz, carrier.TX_SETTLE)), 50)


# ---- parameters ----

def tank_capacitance(hertz, inductance):
    if not hertz > 0:
        raise ModelError(f"no capacitance for a frequency of {hertz} Hz")
    return 1 / ((2 * math.pi * hertz) ** 2 * inductance)


def tank_parameters(table_hz, code, other_code, other_hz, inductance, step=VTUNE_STEP):
    """Fixed, band and varactor capacitance from the frequencies of the trim code over VTUNE.

    table_hz holds the code's frequency at VTUNE 0, step, 2 step and so on, and other_hz
    that of other_code at VTUNE 2 step. The varactor's capacitance counts from VTUNE 0.
    """
    if len(table_hz) != VTUNE_POINTS:
        raise ModelError(f"{len(table_hz)} tuning points, the model takes {VTUNE_POINTS}")
    if other_code == code:
        raise ModelError("the band capacitance needs two different codes")
    capacitances = [tank_capacitance(hertz, inductance) for hertz in table_hz]
    band = (tank_capacitance(other_hz, inductance) - capacitances[2]) / (other_code - code)
    if not band > 0:
        raise ModelError(f"band capacitance of {band * 1e15:.3g} fF per code is not positive")
    parameters = {
        "L_TANK_H": inductance,
        "C_FIXED_F": capacitances[0] - code * band,
        "C_BAND_F": band,
        "VTUNE_STEP_V": step,
    }
    for index, capacitance in enumerate(capacitances):
        parameters[f"C_VAR_{index}_F"] = capacitance - capacitances[0]
    if not parameters["C_FIXED_F"] > 0:
        raise ModelError(f"fixed tank capacitance of {parameters['C_FIXED_F'] * 1e15:.3g} fF is not positive")
    return parameters


def stage_power(channel, match, switch_admittances, vddpa, gate_mean, gate_swing):
    """Port power of the output stage's periodic solution at one supply and drive."""
    try:
        solution = output_stage.periodic_solution(channel, match["admittances"] + switch_admittances, vddpa,
                                                  match["feed_ohm"], gate_mean, gate_swing)
    except output_stage.StageError as error:
        raise ModelError(str(error)) from None
    drain = solution["harmonics_v"][0]
    port = abs(drain * match["port_v"] / match["impedance"])
    return port ** 2 / 2 / 50


def on_resistance(port_w, vddpa, load_ohm, feed_ohm, net_eff, ideal):
    """On-resistance with which the ideal finite-feed stage delivers port_w.

    The ideal stage draws K V^2 / R at a drain V behind the feed, K being its power constant,
    and passes 1 / (1 + K_RON R_on / R) of it on to the match.
    """
    if not (load_ohm > 0 and feed_ohm >= 0 and 0 < net_eff <= 1):
        raise ModelError(f"no stage with a load of {load_ohm} ohm, a feed of {feed_ohm} ohm and a match efficiency of {net_eff}")
    drain = vddpa / (1 + ideal["power"] * feed_ohm / load_ohm)
    lossless = ideal["power"] * drain ** 2 / load_ohm * net_eff
    if not 0 < port_w < lossless:
        raise ModelError(f"a port power of {port_w * 1e3:.4g} mW is not between 0 and the lossless switch's {lossless * 1e3:.4g} mW")
    return (lossless / port_w - 1) * load_ohm / ideal["switch_loss"]


def output_parameters(vdd, vddpa, load_ohm, feed_ohm, net_eff, ideal, on_ohm):
    """Output-stage parameters of the model.

    on_ohm maps (VDD, VDDPA) pairs to the on-resistance there: the corner's own pair, and pairs
    that move one supply with the other at the corner's value.
    """
    if (vdd, vddpa) not in on_ohm:
        raise ModelError(f"no on-resistance at the corner's supplies, {vdd} V and {vddpa} V")
    cores = sorted(pair[0] for pair in on_ohm if pair[1] == vddpa)
    outputs = sorted(pair[1] for pair in on_ohm if pair[0] == vdd)
    return {
        "R_LOAD_OHM": load_ohm, "R_FEED_OHM": feed_ohm, "NET_EFF": net_eff,
        "K_POWER": ideal["power"], "K_RON": ideal["switch_loss"],
        "VDDPA_NOM_V": vddpa, "R_ON_OHM": on_ohm[vdd, vddpa],
        "VDD_LOW_V": cores[0], "R_ON_VDD_LOW_OHM": on_ohm[cores[0], vddpa],
        "VDD_HIGH_V": cores[-1], "R_ON_VDD_HIGH_OHM": on_ohm[cores[-1], vddpa],
        "VDDPA_LOW_V": outputs[0], "R_ON_VDDPA_LOW_OHM": on_ohm[vdd, outputs[0]],
        "VDDPA_HIGH_V": outputs[-1], "R_ON_VDDPA_HIGH_OHM": on_ohm[vdd, outputs[-1]],
    }


def fit_points(vdd, vddpa):
    """The supply pairs R_ON is taken at: the corner's own, and each end of one supply's range with the other at the corner's."""
    return {
        "nominal": (vdd, vddpa),
        "vdd_low": (VDD_RANGE[0], vddpa),
        "vdd_high": (VDD_RANGE[1], vddpa),
        "vddpa_low": (vdd, VDDPA_RANGE[0]),
        "vddpa_high": (vdd, VDDPA_RANGE[1]),
    }


Point = collections.namedtuple("Point", "vdd vddpa code vtune")


def same(first, second):
    return len(first) == len(second) and all(math.isclose(a, b, rel_tol=0, abs_tol=1e-9) for a, b in zip(first, second))


@dataclasses.dataclass(frozen=True)
class FitSet:
    """Where the block runs take the model's parameters.

    R_ON comes from the output stage at each of pairs with the trim's drive, the tank from the
    oscillator at each (code, VTUNE) of tank at the corner's supplies, and the pushing from
    the oscillator at the trim with VDD at each level of push.
    """
    supplies: tuple
    trim: tuple
    pairs: tuple
    tank: tuple
    push: tuple

    def points(self):
        vdd, vddpa = self.supplies
        code, vtune = self.trim
        return ([Point(*pair, code, vtune) for pair in self.pairs]
                + [Point(vdd, vddpa, *each) for each in self.tank]
                + [Point(level, vddpa, code, vtune) for level in self.push])

    def holds(self, point):
        return any(same(point, each) for each in self.points())

    def other_code(self):
        """The tank's band code beside the trim code."""
        others = {each[0] for each in self.tank} - {self.trim[0]}
        if len(others) != 1:
            raise ModelError(f"the tank is fit at {len(others)} codes beside the trim code, not one")
        return others.pop()


def fit_set(vdd, vddpa, code, vtune, other):
    """The corner's fit set: R_ON at fit_points, the trim code over the varactor table, other at its middle."""
    for label, value, (low, high) in (("VDD", vdd, VDD_RANGE), ("VDDPA", vddpa, VDDPA_RANGE), ("VTUNE", vtune, (0.0, 1.2))):
        if not (isinstance(value, (int, float)) and low <= value <= high):
            raise ModelError(f"{label} of {value} V is not within {low} to {high} V")
    for value in (code, other):
        if not (isinstance(value, int) and 0 <= value <= 7):
            raise ModelError(f"band code {value} is not 0 to 7")
    if other == code:
        raise ModelError("the band capacitance needs two different codes")
    pairs = tuple(dict.fromkeys(fit_points(vdd, vddpa).values()))
    tank = tuple((code, index * VTUNE_STEP) for index in range(VTUNE_POINTS)) + ((other, 2 * VTUNE_STEP),)
    push = (vdd * (1 - carrier.PUSH), vdd * (1 + carrier.PUSH))
    return FitSet((vdd, vddpa), (code, vtune), pairs, tank, push)


def supply_distance(pair, pairs):
    """Distance from pair to the nearest of pairs, each supply counted in half its range."""
    scales = ((VDD_RANGE[1] - VDD_RANGE[0]) / 2, (VDDPA_RANGE[1] - VDDPA_RANGE[0]) / 2)
    return min(math.hypot(*((a - b) / scale for a, b, scale in zip(pair, each, scales))) for each in pairs)


def pair_name(pair):
    positions = ("low", "mid", "high")
    try:
        return f"vdd_{positions[VDD_LEVELS.index(pair[0])]}_vddpa_{positions[VDDPA_LEVELS.index(pair[1])]}"
    except ValueError:
        raise ModelError(f"{pair[0]} V and {pair[1]} V is not a pair of the supply grid") from None


def offgrid_code(code, other):
    """The band code beside code on the side away from other, or past other at the bank's end."""
    for candidate in (2 * code - other, 2 * other - code):
        if 0 <= candidate <= 7:
            return candidate
    raise ModelError(f"no band code off {code} and {other}")


def offfit_points(fit, code=None, vtune=OFFGRID_VTUNE):
    """Judged points off the fit set, by name.

    On each diagonal of the supply grid, the pair off the fit pairs that lies farthest from
    them, at the trim's code and VTUNE. Ties go to the lower VDD, where the buffer's drive and
    with it R_ON move most. Then "band", at the corner's supplies, with code (by default
    offgrid_code) and vtune. A point in the fit set raises.
    """
    trim_code, trim_vtune = fit.trim
    diagonals = (tuple(zip(VDD_LEVELS, VDDPA_LEVELS)), tuple(zip(VDD_LEVELS, reversed(VDDPA_LEVELS))))
    points = {}
    for diagonal in diagonals:
        candidates = [pair for pair in diagonal if not any(same(pair, each) for each in fit.pairs)]
        if candidates:
            pair = max(candidates, key=lambda each: (round(supply_distance(each, fit.pairs), 9), -each[0], -each[1]))
            points[pair_name(pair)] = Point(*pair, trim_code, trim_vtune)
    if not points:
        raise ModelError("every pair on the supply grid's diagonals is a fit pair")

    band = offgrid_code(trim_code, fit.other_code()) if code is None else code
    if not (isinstance(band, int) and 0 <= band <= 7) or not 0 <= vtune <= 1.2:
        raise ModelError(f"no band point at code {band} and VTUNE {vtune} V")
    points["band"] = Point(*fit.supplies, band, vtune)

    for name, point in points.items():
        if fit.holds(point):
            raise ModelError(f"judged point {name} (VDD {point.vdd:.4g} V, VDDPA {point.vddpa:.4g} V, "
                             f"code {point.code}, VTUNE {point.vtune:.4g} V) is in the fit set")
    return points


def point_errors(results, references, points):
    """Power error in dB of each point over the simulators, and the model's carrier less the circuit's in Hz.

    references maps each point's name to the whole circuit's carrier and port power there.
    """
    power, carrier_hz = {}, {}
    for name in points:
        if name not in references:
            raise ModelError(f"no whole-circuit run at {name}")
        reference_hz, reference_dbm = references[name]
        power[name], _ = agreement({simulator: figures[f"pout_dbm_{name}"] for simulator, figures in results.items()}, reference_dbm)
        carrier_hz[name] = max((figures[f"freq_hz_{name}"] - reference_hz for figures in results.values()), key=abs)
    return power, carrier_hz


def worst_error(errors):
    """The largest of the points' errors in dB, and its point."""
    if not errors:
        raise ModelError("no point errors to take the worst of")
    worst = max(errors, key=errors.get)
    return errors[worst], worst


# ---- the model in Icarus and Verilator ----

TESTBENCH = """module hak24e_model_bench;
  timeunit 1ps;
  timeprecision 1fs;

  real        vtune = {vtune};
  logic [2:0] band = 3'd{band};
  real        vdd = {vdd};
  real        vddpa = {vddpa};
  logic       en_osc = 1'b0;
  logic       en_pa = 1'b0;
  real        freq_hz;
  real        pout_w;
  real        pout_dbm;
  real        eff_pct;
  real        envelope;
  real        enabled;
  real        t90;
  real        changed;
  real        pa_on;

  hak24e_model #(
{parameters}
  ) dut (.*);

  initial begin
    #1000;
    $display("off_pout_dbm = %e", pout_dbm);
    $display("off_envelope = %e", envelope);

    en_osc = 1'b1;
    enabled = $realtime;
    while (envelope < 0.9 && $realtime - enabled < {limit_ps}) #1;
    t90 = $realtime - enabled;

    #({settle_ps});
    en_pa = 1'b1;
    changed = $realtime;
    while (pout_w == 0.0 && $realtime - changed < {pa_limit_ps}) #1;
    pa_on = $realtime - changed;
    #1000;
    $display("t90_ns = %e", t90 * 1e-3);
    $display("pa_on_ns = %e", pa_on * 1e-3);
    $display("freq_hz = %e", freq_hz);
    $display("pout_w = %e", pout_w);
    $display("pout_dbm = %e", pout_dbm);
    $display("eff_pct = %e", eff_pct);
{points}
    vtune = {vtune};
    band = 3'd{band};
    vdd = {vdd};
    vddpa = {vddpa};
    #1000;
    en_pa = 1'b0;
    changed = $realtime;
    while (pout_w > 0.0 && $realtime - changed < {pa_limit_ps}) #1;
    $display("pa_off_ns = %e", ($realtime - changed) * 1e-3);
    $finish;
  end
endmodule
"""

POINT = """    vtune = {vtune};
    band = 3'd{band};
    vdd = {vdd};
    vddpa = {vddpa};
    #1000;
    $display("pout_dbm_{name} = %e", pout_dbm);
    $display("freq_hz_{name} = %e", freq_hz);"""


def testbench(parameters, vtune, band, vdd, vddpa, points=None):
    """The model's bench: off state, start-up, EN_PA delays, then the power and carrier at each of points {name: Point}."""
    for code in (band, *(each.code for each in (points or {}).values())):
        if not (isinstance(code, int) and 0 <= code <= 7):
            raise ModelError(f"band code {code} is not 0 to 7")
    t90 = parameters.get("T90_S", 1e-9)
    lines = ",\n".join(f"    .{name}({value:.10g})" for name, value in parameters.items())
    shown = "\n".join(POINT.format(name=name, vdd=f"{each.vdd:.6g}", vddpa=f"{each.vddpa:.6g}", band=each.code,
                                   vtune=f"{each.vtune:.6g}")
                      for name, each in (points or {}).items())
    return TESTBENCH.format(vtune=f"{vtune:.6g}", band=band, vdd=f"{vdd:.6g}", vddpa=f"{vddpa:.6g}", parameters=lines,
                            points=shown, limit_ps=round(10 * t90 * 1e12), settle_ps=round(MODEL_SETTLE * t90 * 1e12),
                            pa_limit_ps=round(1e-6 * 1e12))


def model_figures(text, points=()):
    """The figures one simulator printed; a missing one or a wrong off state raises."""
    names = MODEL_FIGURES + tuple(f"{figure}_{name}" for name in points for figure in ("pout_dbm", "freq_hz"))
    try:
        found = spice.values(text, names)
    except spice.SimulationError as error:
        raise ModelError(str(error)) from None
    if found["off_pout_dbm"] != -150 or found["off_envelope"] != 0:
        raise ModelError(f"the model is not off before its enables: {found['off_pout_dbm']} dBm, envelope {found['off_envelope']}")
    if not found["pout_w"] > 0:
        raise ModelError(f"the model gives {found['pout_w']} W with both enables high")
    return found


def simulate(simulator, bench_text, minutes=5):
    """Compile and run the model and its bench in one simulator; its printout."""
    folder = spice.workdir() / f"model_{simulator}"
    folder.mkdir(exist_ok=True)
    bench = folder / "hak24e_model_bench.sv"
    bench.write_text(bench_text)
    if simulator == "icarus":
        steps = [["iverilog", "-g2012", "-o", "bench.vvp", str(MODEL), bench.name], ["vvp", "-n", "bench.vvp"]]
    elif simulator == "verilator":
        steps = [["verilator", "--binary", "--timing", "--build-jobs", "1", "--top-module", "hak24e_model_bench",
                  "--Mdir", "build", "-o", "bench", str(MODEL), bench.name], ["build/bench"]]
    else:
        raise ModelError(f"no simulator {simulator}")

    text = ""
    for command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
        except FileNotFoundError:
            raise ModelError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"{command[0]} ran over {minutes} minutes") from None
        text += done.stdout + done.stderr
        if done.returncode != 0:
            (folder / "run.log").write_text(text)
            raise ModelError(f"{command[0]} failed with exit code {done.returncode}: {text.strip().splitlines()[-1:]}")
    (folder / "run.log").write_text(text)
    return text


def run_model(parameters, vtune, band, vdd, vddpa, points=None):
    """The model's figures in each simulator."""
    text = testbench(parameters, vtune, band, vdd, vddpa, points)
    return {simulator: model_figures(simulate(simulator, text), points or {}) for simulator in SIMULATORS}


def agreement(model_dbm, reference_dbm):
    """Largest |model - reference| over the simulators, in dB, and the simulator that has it."""
    if not model_dbm:
        raise ModelError("no model power to compare")
    errors = {simulator: abs(value - reference_dbm) for simulator, value in model_dbm.items()}
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def model_agree(results):
    """The simulators' figures must agree with each other, since both run the same equations."""
    first, *others = results.values()
    for other in others:
        for name in first:
            if name.startswith(("freq_hz", "pout_w", "pout_dbm_", "eff_pct")) and not math.isclose(first[name], other[name], rel_tol=1e-6):
                raise ModelError(f"Icarus and Verilator differ on {name}: {first[name]} and {other[name]}")


def check_start(results, t90, tolerance=0.05):
    """The model's own T90 must come back within tolerance of the parameter it was given."""
    for simulator, figures in results.items():
        seen = figures["t90_ns"] * 1e-9
        if abs(seen - t90) > tolerance * t90:
            raise ModelError(f"{simulator} reaches 90 % after {seen * 1e9:.4g} ns for a T90 of {t90 * 1e9:.4g} ns")


def check_enable(results, on_s, off_s, step_s=5e-12):
    """The model's output must follow EN_PA after the delays it was given, within two of its steps."""
    for simulator, figures in results.items():
        for label, given in (("pa_on_ns", on_s), ("pa_off_ns", off_s)):
            seen = figures[label] * 1e-9
            if abs(seen - given) > 2 * step_s + 1e-12:
                raise ModelError(f"{simulator} follows EN_PA after {seen * 1e9:.4g} ns where the {label[3:-3]} delay is {given * 1e9:.4g} ns")


# ---- benches ----

def print_parameters(parameters):
    scales = {"_HZ_V": ("mhz_v", 1e-6), "_H": ("ph", 1e12), "_F": ("ff", 1e15), "_OHM": ("ohm", 1), "_S": ("ns", 1e9), "_V": ("v", 1)}
    for name, value in parameters.items():
        for suffix, (unit, scale) in scales.items():
            if name.endswith(suffix):
                spice.figure(f"{name[:-len(suffix)].lower()}_{unit}", value * scale)
                break
        else:
            spice.figure(name.lower(), value)


def print_model(results):
    for simulator, figures in results.items():
        spice.figure(f"pout_{simulator}_dbm", figures["pout_dbm"])
    first = results[SIMULATORS[0]]
    spice.figure("pout_model_dbm", first["pout_dbm"])
    spice.figure("f_model_ghz", first["freq_hz"] / 1e9)
    spice.figure("eff_model_pct", first["eff_pct"])
    spice.figure("t90_model_ns", first["t90_ns"])


def output_stage_at(parts, subcircuits, channel, hertz, drives, pairs, ideal):
    """The model's output-stage parameters from the match, the switch and the gate drive.

    drives maps each VDD to the gate's mean and swing there, and pairs lists the (VDD, VDDPA)
    pairs to take R_ON at. Returns the parameters, the match run and the port power of the
    periodic solution at each pair.
    """
    vdd, vddpa = spice.corner_parameter("vdd"), spice.corner_parameter("vddpa")
    match = match_run(subcircuits, hertz)
    load_ohm, net_eff = network(match["impedance"], match["port_v"])
    stage_w, on_ohm = {}, {}
    for core, output in pairs:
        mean, swing = drives[core]
        admittances = switch_run(parts["hak24e_sw"], hertz, mean, output, channel)
        stage_w[core, output] = stage_power(channel, match, admittances, output, mean, swing)
        on_ohm[core, output] = on_resistance(stage_w[core, output], output, load_ohm, match["feed_ohm"], net_eff, ideal)
    parameters = output_parameters(vdd, vddpa, load_ohm, match["feed_ohm"], net_eff, ideal, on_ohm)
    return parameters, match, stage_w


def model_bench():
    vdd = spice.corner_parameter("vdd")
    vddpa = spice.corner_parameter("vddpa")
    code, vtune, _ = trim.trim(carrier.trim_measure(), carrier.TARGET_HZ, tolerance_hz=carrier.TRIM_TOLERANCE)
    other = code + 1 if code < 7 else code - 1
    parts, subcircuits = variants()
    osc, out = parts["hak24e_osc"], parts["hak24e_out"]
    inductance = 2 * carrier.tank_inductance()
    ideal = output_stage.ideal_class_e()

    # fit set and judged points
    fit = fit_set(vdd, vddpa, code, vtune, other)
    checks = {name: Point(*pair, code, vtune) for name, pair in fit_points(vdd, vddpa).items()}
    offfit = offfit_points(fit)
    supplies = sorted({pair[0] for pair in fit.pairs})

    def drive(level, enable=False):
        tag = f"{level * 1e3:.0f}mv"
        hertz, amplitude, sides = oscillator_operating(osc, code, vtune, supply=level / vdd, name=f"model_osc_{tag}")
        gate = drive_run(out, hertz, sides, supply=level / vdd, name=f"model_drive_{tag}")
        delays = enable_run(out, hertz, sides) if enable else None
        return hertz, amplitude, gate, delays

    def whole(point):
        name = f"model_tx_{point.vdd * 1e3:.0f}mv_{point.vddpa * 1e3:.0f}mv_code{point.code}_{point.vtune * 1e3:.0f}mv"
        hertz, waves = circuit_point(point.code, point.vtune, point.vdd, point.vddpa, name)
        # supply powers are taken at the corner's supplies, so only its own point has figures
        figures = carrier.operating_figures(waves, hertz, carrier.TX_SETTLE) if same(point, checks["nominal"]) else None
        return hertz, port_dbm(waves, hertz), figures

    def tuning(points):
        return [oscillator_frequency(osc, *each, f"model_tune_code{each[0]}_{each[1] * 1e3:.0f}mv") for each in points]

    def pushing(level, name):
        return oscillator_frequency(osc, code, vtune, name, step=carrier.FINE_STEP, supply=level / vdd)

    # two runs at a time, the longest first
    with ThreadPoolExecutor(max_workers=2) as pool:
        drives = {vdd: pool.submit(drive, vdd, True)}
        jobs = {
            "push_low": pool.submit(pushing, fit.push[0], "model_push_low"),
            "push_high": pool.submit(pushing, fit.push[1], "model_push_high"),
            "start": pool.submit(oscillator_start, osc, code, vtune),
        }
        drives.update({level: pool.submit(drive, level) for level in supplies if level != vdd})
        half = (len(fit.tank) + 1) // 2
        jobs.update({
            "tune_low": pool.submit(tuning, fit.tank[:half]),
            "tune_high": pool.submit(tuning, fit.tank[half:]),
            "channel": pool.submit(channel_run, parts["hak24e_sw"]),
        })
        done = {name: job.result() for name, job in jobs.items()}
        drives = {level: job.result() for level, job in drives.items()}
        done["push"] = carrier.pushing(done["push_low"], done["push_high"], vdd) * 1e6

        # parameters from the block runs alone
        tank_hz = dict(zip(fit.tank, done["tune_low"] + done["tune_high"]))
        hertz, amplitude, gate, (on_delay, off_delay) = drives[vdd]
        parameters = tank_parameters([tank_hz[each] for each in fit.tank if each[0] == code], code, other,
                                     tank_hz[next(each for each in fit.tank if each[0] == other)], inductance)
        parameters.update({"VDD_NOM_V": vdd, "PUSH_HZ_V": done["push"]})
        output, match, stage_w = output_stage_at(parts, subcircuits, done["channel"], hertz,
                                                 {level: each[2] for level, each in drives.items()}, fit.pairs, ideal)
        parameters.update(output)
        t90, level = done["start"]
        parameters.update({"T90_S": t90, "ENV_START": level, "T_PA_ON_S": on_delay, "T_PA_OFF_S": off_delay})
        parameters = types.MappingProxyType(parameters)

        # whole-circuit runs judge the frozen parameters while the model runs
        judged = {**{name: point for name, point in checks.items() if name != "nominal"}, **offfit}
        wholes = {point: pool.submit(whole, point) for point in dict.fromkeys([checks["nominal"], *judged.values()])}
        results = run_model(parameters, vtune, code, vdd, vddpa, judged)
        wholes = {point: job.result() for point, job in wholes.items()}

    model_agree(results)
    check_start(results, t90)
    check_enable(results, on_delay, off_delay)

    reference_hz, reference_dbm, reference_figures = wholes[checks["nominal"]]
    error, worst = agreement({simulator: figures["pout_dbm"] for simulator, figures in results.items()}, reference_dbm)
    references = {name: wholes[point][:2] for name, point in judged.items()}
    errors, _ = point_errors(results, references, [name for name in judged if name not in offfit])
    offfit_errors, offfit_carrier = point_errors(results, references, offfit)
    first = results[SIMULATORS[0]]

    spice.figure("code", code)
    spice.figure("vtune_v", vtune)
    print_parameters(parameters)
    spice.figure("tank_amplitude_v", amplitude)
    spice.figure("f_osc_ghz", hertz / 1e9)
    for level in supplies:
        mean, swing = drives[level][2]
        tag = "" if level == vdd else "_vdd_low" if level < vdd else "_vdd_high"
        spice.figure(f"gate_mean{tag}_v", mean)
        spice.figure(f"gate_swing{tag}_v", swing)
        spice.figure(f"pout_stage{tag}_dbm", 10 * math.log10(stage_w[level, vddpa] / 1e-3))
    for level in VDDPA_RANGE:
        if level != vddpa:
            tag = "_vddpa_low" if level < vddpa else "_vddpa_high"
            spice.figure(f"pout_stage{tag}_dbm", 10 * math.log10(stage_w[vdd, level] / 1e-3))
    spice.figure("zin_re_ohm", match["impedance"].real)
    spice.figure("zin_im_ohm", match["impedance"].imag)
    print_model(results)
    spice.figure("pout_ref_dbm", reference_dbm)
    spice.figure("f_ref_ghz", reference_hz / 1e9)
    spice.figure("eff_ref_pct", reference_figures["eff_pct"])
    print(f"* largest power error in {worst}", flush=True)
    spice.figure("pout_err_db", error)

    # fit points
    for name in errors:
        spice.figure(f"pout_ref_{name}_dbm", references[name][1])
        spice.figure(f"pout_model_{name}_dbm", first[f"pout_dbm_{name}"])
        spice.figure(f"pout_err_{name}_db", errors[name])
    largest, where = worst_error({**errors, "nominal": error})
    print(f"* largest power error of the fit points at {where}", flush=True)
    spice.figure("pout_err_worst_db", largest)

    # points off the fit set
    for name, point in offfit.items():
        print(f"* off-fit point {name}: VDD {point.vdd:.4g} V, VDDPA {point.vddpa:.4g} V, code {point.code}, "
              f"VTUNE {point.vtune:.4g} V", flush=True)
        spice.figure(f"pout_ref_offfit_{name}_dbm", references[name][1])
        spice.figure(f"pout_model_offfit_{name}_dbm", first[f"pout_dbm_{name}"])
        spice.figure(f"pout_err_offfit_{name}_db", offfit_errors[name])
    spice.figure("offfit_band_code", offfit["band"].code)
    spice.figure("offfit_band_vtune_v", offfit["band"].vtune)
    spice.figure("f_ref_offfit_band_ghz", references["band"][0] / 1e9)
    spice.figure("f_model_offfit_band_ghz", first["freq_hz_band"] / 1e9)
    spice.figure("f_err_offfit_band_mhz", offfit_carrier["band"] / 1e6)
    largest, where = worst_error(offfit_errors)
    print(f"* largest power error off the fit set at {where}", flush=True)
    spice.figure("pout_err_offfit_worst_db", largest)
    spice.figure("t_pa_on_model_ns", first["pa_on_ns"])
    spice.figure("t_pa_off_model_ns", first["pa_off_ns"])


def match_bench():
    """The output stage from its block runs alone at a fixed code and VTUNE, through the model."""
    vdd = spice.corner_parameter("vdd")
    vddpa = spice.corner_parameter("vddpa")
    parts, subcircuits = variants()
    ideal = output_stage.ideal_class_e()

    def drive():
        hertz, _, sides = oscillator_operating(parts["hak24e_osc"], MATCH_CODE, MATCH_VTUNE)
        return hertz, drive_run(parts["hak24e_out"], hertz, sides)

    with ThreadPoolExecutor(max_workers=2) as pool:
        driven = pool.submit(drive)
        channel = pool.submit(channel_run, parts["hak24e_sw"])
        hertz, gate = driven.result()
        channel = channel.result()

    parameters, match, stage_w = output_stage_at(parts, subcircuits, channel, hertz, {vdd: gate}, [(vdd, vddpa)], ideal)
    parameters["VDD_NOM_V"] = vdd
    results = run_model(parameters, MATCH_VTUNE, MATCH_CODE, vdd, vddpa)
    model_agree(results)
    spice.figure("zin_re_ohm", match["impedance"].real)
    spice.figure("zin_im_ohm", match["impedance"].imag)
    spice.figure("gate_mean_v", gate[0])
    spice.figure("gate_swing_v", gate[1])
    print_parameters(parameters)
    spice.figure("pout_stage_dbm", 10 * math.log10(stage_w[vdd, vddpa] / 1e-3))
    for simulator, figures in results.items():
        spice.figure(f"pout_{simulator}_dbm", figures["pout_dbm"])
    spice.figure("pout_model_dbm", results[SIMULATORS[0]]["pout_dbm"])
    spice.figure("eff_model_pct", results[SIMULATORS[0]]["eff_pct"])


BENCHES = {"model": model_bench, "match": match_bench}

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="real-number model benches")
    parser.add_argument("bench", choices=list(BENCHES))
    arguments = parser.parse_args()
    try:
        BENCHES[arguments.bench]()
    except (ModelError, measure.MeasureError, trim.TrimError, spice.SimulationError, netlist.NetlistError) as error:
        sys.exit(f"model {arguments.bench}: {error}")
