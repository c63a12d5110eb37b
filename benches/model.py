"""Real-number model benches: block runs give the model's parameters, Icarus and Verilator run it."""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import carrier
import measure
import netlist
import spice
import trim

MODEL = spice.ROOT / "model" / "hak24e_model.sv"
TOP = "hak24e"

# varactor table of the model, VTUNE 0 to 1.2 V
VTUNE_STEP = 0.3
VTUNE_POINTS = 5

# time the model bench gives the oscillator after EN_OSC before it raises EN_PA, in T90s
MODEL_SETTLE = 20

# class E constants of the finite-feed (parallel-circuit) solution and the switch loss,
# which model_match takes where the model bench measures them in the drive run
K_DC_IDEAL = 1.365
K_RON_IDEAL = 2.3

SIMULATORS = ("icarus", "verilator")
MODEL_FIGURES = ("freq_hz", "pout_w", "pout_dbm", "eff_pct", "t90_ns", "off_pout_dbm", "off_envelope")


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

    An inductor left on a net that no other element of the variant or port of the top level
    touches goes too (the tank inductors without their oscillator). join maps a dropped model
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

    kept = [child for child in definition.elements if child.model not in drop]
    while True:
        used = set(definition.ports)
        for child in kept:
            if child.model != "ind":
                used.update(renames.get(node, node) for node in child.nodes)
        dangling = [child for child in kept
                    if child.model == "ind" and any(renames.get(node, node) not in used for node in child.nodes)]
        if not dangling:
            break
        kept = [child for child in kept if child not in dangling]

    lines = [f".subckt {name} " + " ".join(definition.ports)]
    lines += [_renamed(child, renames) for child in kept]
    lines.append(f".ends {name}")
    return "\n".join(lines)


def variants():
    """The oscillator with its next stages and the drain held at VDDPA, and the output stage alone."""
    subcircuits, _ = netlist.parse(spice.netlist_text())
    oscillator = variant(subcircuits, TOP, "hak24e_osc", ("match",), join={"match": ("drain", "vddpa")})
    output = variant(subcircuits, TOP, "hak24e_out", ("vco",))
    return {"hak24e_osc": oscillator, "hak24e_out": output}, subcircuits


# ---- block runs ----

def oscillator_run(cells, code, vtune, name, stop=carrier.TRIM_STOP, step=carrier.STEP, supply=1.0,
                   en_osc="dc {vsupply}", en_pa="dc {vsupply}", noise=carrier.KICK):
    """Tank voltages of one oscillator run: time, differential and common mode."""
    circuit = carrier.bench(code, vtune, en_osc=en_osc, en_pa=en_pa, top="hak24e_osc", supply=supply)
    table = f"{name}.txt"
    control = [".control", "save v(xdut.tankp) v(xdut.tankn)", f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
               f"wrdata {table} v(xdut.tankp) v(xdut.tankn)", ".endc"]
    spice.run(name, "\n".join([cells, circuit, carrier.kick(noise), ".options method=trap", *control]))
    waves = measure.read_wrdata(spice.workdir() / table, ["tankp", "tankn"])
    return waves["time"], waves["tankp"] - waves["tankn"], (waves["tankp"] + waves["tankn"]) / 2


def oscillator_frequency(cells, code, vtune, name, **options):
    time, tank, _ = oscillator_run(cells, code, vtune, name, **options)
    hertz, _ = measure.carrier(time, tank, carrier.TRIM_SETTLE, carrier.FLOOR_V)
    return hertz


def oscillator_operating(cells, code, vtune):
    """Frequency, differential amplitude and common mode of the tank at the trim, settled."""
    time, tank, common = oscillator_run(cells, code, vtune, "model_osc", stop=carrier.TX_STOP)
    hertz, amplitude = measure.carrier(time, tank, carrier.TX_SETTLE, carrier.FLOOR_V)
    return hertz, amplitude, measure.average(time, common, carrier.TX_SETTLE)


def oscillator_start(cells, code, vtune):
    """T90 and the envelope at the enable edge as a fraction of the final one, EN_PA low."""
    edge = carrier.START_EDGE
    enable = f"pwl(0 0 {edge:.4g} 0 {edge + 20e-12:.4g} {{vsupply}})"
    time, tank, _ = oscillator_run(cells, code, vtune, "model_start", stop=carrier.START_STOP,
                                   en_osc=enable, en_pa="dc 0", noise=edge + carrier.KICK)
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


def match_line(subcircuits, nodes):
    """An instance of the match with its ports mapped by name."""
    definition = subcircuits.get("match")
    if definition is None:
        raise netlist.NetlistError("no subcircuit match")
    if sorted(definition.ports) != sorted(nodes):
        raise netlist.NetlistError(f"match has the ports {' '.join(definition.ports)}, expected {' '.join(sorted(nodes))}")
    return "xmatch " + " ".join(nodes[port] for port in definition.ports) + " match"


def match_run(subcircuits, hertz):
    """Impedance that the match presents to the drain at the carrier, and the port voltage per ampere."""
    line = match_line(subcircuits, {"vddpa": "vddpa", "vss": "0", "drain": "drain", "rfout": "rfout"})
    body = "\n".join([
        line,
        "vpas vddpa 0 {vddpa}",
        "rl rfout 0 50",
        "idrive 0 drain dc 0 ac 1",
        ".control",
        f"ac lin 1 {hertz:.6g} {hertz:.6g}",
        "let zin_re = real(v(drain))",
        "let zin_im = imag(v(drain))",
        "let port_mag = mag(v(rfout))",
        "print zin_re zin_im port_mag",
        ".endc",
    ])
    printed = spice.values(spice.run("model_match_ac", body), ["zin_re", "zin_im", "port_mag"])
    return complex(printed["zin_re"], printed["zin_im"]), printed["port_mag"]


def network(impedance, port_volts, load=50.0):
    """Parallel load resistance at the drain and the share of the drain's power that reaches the port.

    The drive is 1 A into the drain, so the drain takes Re(Z)/2 and the port |V|^2/(2 R_L).
    """
    if not impedance.real > 0:
        raise ModelError(f"the match shows the drain {impedance:.4g} ohm, with no positive real part")
    admittance = 1 / impedance
    efficiency = port_volts ** 2 / load / impedance.real
    if not 0 < efficiency <= 1:
        raise ModelError(f"match efficiency {efficiency:.4g} is not between 0 and 1")
    return 1 / admittance.real, efficiency


def switch_run(cells, gate):
    """On-resistance of the switch with its gate held at gate volts, and the DC resistance of the feed.

    The output stage sits at its operating point with the buffer's inputs at a bench level,
    so the DC current from the output supply runs through the feed and the switch alone.
    """
    circuit = carrier.bench(0, 0.0, top="hak24e_out")
    body = "\n".join([
        cells, circuit,
        "vtankp xdut.tankp 0 {vdd*0.65}",
        "vtankn xdut.tankn 0 {vdd*0.65}",
        f"vgate xdut.swg 0 {gate}",
        ".control",
        "op",
        "let drain_v = v(xdut.drain)",
        "let source_v = v(vpas)",
        "let supply_a = -i(vpas)",
        "print drain_v source_v supply_a",
        ".endc",
    ])
    printed = spice.values(spice.run("model_switch", body), ["drain_v", "source_v", "supply_a"])
    return on_resistance(printed["drain_v"], printed["source_v"], printed["supply_a"])


def on_resistance(drain_v, source_v, supply_a):
    """Switch and feed resistance from the drain voltage, the supply source voltage and its current."""
    if not supply_a > 0:
        raise ModelError(f"the switch draws {supply_a:.3g} A from the output supply, so it is not on")
    if not 0 < drain_v < source_v:
        raise ModelError(f"drain at {drain_v:.4g} V is not between 0 and the supply's {source_v:.4g} V")
    return drain_v / supply_a, (source_v - drain_v) / supply_a


def drive_run(cells, hertz, amplitude, common):
    """Buffer, switch and match with the tank nodes driven by bench sources at the oscillator's level."""
    circuit = carrier.bench(0, 0.0, top="hak24e_out")
    sources = "\n".join([
        f"vtankp xdut.tankp 0 dc {common:.6g} sin({common:.6g} {amplitude / 2:.6g} {hertz:.6g} 0 0 0)",
        f"vtankn xdut.tankn 0 dc {common:.6g} sin({common:.6g} {amplitude / 2:.6g} {hertz:.6g} 0 0 180)",
    ])
    waves = carrier.transient("model_drive", "\n".join([cells, circuit, sources]), carrier.TX_STOP, carrier.STEP)
    return carrier.operating_figures(waves, hertz, carrier.TX_SETTLE)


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


def output_parameters(vddpa, load_ohm, feed_ohm, on_ohm, net_eff, supply_w=None, port_w=None):
    """Class E parameters of the model; with a drive run's supply and port power, K_DC and K_RON from it.

    The drive run sets the DC current, so K_DC = Vd / (I R_LOAD) with Vd the drain's DC level
    behind the feed, and the share of the drain's DC power that the switch passes on sets
    K_RON through 1 / (1 + K_RON R_ON / R_LOAD).
    """
    for label, value in (("load", load_ohm), ("on", on_ohm)):
        if not value > 0:
            raise ModelError(f"{label} resistance of {value} ohm is not positive")
    if not feed_ohm >= 0:
        raise ModelError(f"feed resistance of {feed_ohm} ohm is negative")
    parameters = {"R_LOAD_OHM": load_ohm, "R_FEED_OHM": feed_ohm, "R_ON_OHM": on_ohm, "NET_EFF": net_eff,
                  "K_DC": K_DC_IDEAL, "K_RON": K_RON_IDEAL}
    if supply_w is None and port_w is None:
        return parameters
    if supply_w is None or port_w is None or not supply_w > 0 or not port_w > 0:
        raise ModelError(f"the drive run needs positive supply and port power, not {supply_w} W and {port_w} W")

    current = supply_w / vddpa
    drain = vddpa - current * feed_ohm
    if not drain > 0:
        raise ModelError(f"the feed drops more than the supply: {current * 1e3:.3g} mA through {feed_ohm:.3g} ohm")
    switch_eff = port_w / (drain * current * net_eff)
    if not 0 < switch_eff < 1:
        raise ModelError(f"the switch would pass {switch_eff:.3g} of the drain's power, not between 0 and 1")
    parameters["K_DC"] = drain / (current * load_ohm)
    parameters["K_RON"] = (1 / switch_eff - 1) * load_ohm / on_ohm
    return parameters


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
    #1000;
    $display("t90_ns = %e", t90 * 1e-3);
    $display("freq_hz = %e", freq_hz);
    $display("pout_w = %e", pout_w);
    $display("pout_dbm = %e", pout_dbm);
    $display("eff_pct = %e", eff_pct);
    $finish;
  end
endmodule
"""


def testbench(parameters, vtune, band, vdd, vddpa):
    if not 0 <= band <= 7:
        raise ModelError(f"band code {band} is not 0 to 7")
    t90 = parameters.get("T90_S", 1e-9)
    lines = ",\n".join(f"    .{name}({value:.10g})" for name, value in parameters.items())
    return TESTBENCH.format(vtune=f"{vtune:.6g}", band=band, vdd=f"{vdd:.6g}", vddpa=f"{vddpa:.6g}",
                            parameters=lines, limit_ps=round(10 * t90 * 1e12), settle_ps=round(MODEL_SETTLE * t90 * 1e12))


def model_figures(text):
    """The figures one simulator printed; a missing one or a wrong off state raises."""
    try:
        found = spice.values(text, MODEL_FIGURES)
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


def run_model(parameters, vtune, band, vdd, vddpa):
    """The model's figures in each simulator."""
    text = testbench(parameters, vtune, band, vdd, vddpa)
    return {simulator: model_figures(simulate(simulator, text)) for simulator in SIMULATORS}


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
        for name in ("freq_hz", "pout_w", "eff_pct"):
            if not math.isclose(first[name], other[name], rel_tol=1e-6):
                raise ModelError(f"Icarus and Verilator differ on {name}: {first[name]} and {other[name]}")


def check_start(results, t90, tolerance=0.05):
    """The model's own T90 must come back within tolerance of the parameter it was given."""
    for simulator, figures in results.items():
        seen = figures["t90_ns"] * 1e-9
        if abs(seen - t90) > tolerance * t90:
            raise ModelError(f"{simulator} reaches 90 % after {seen * 1e9:.4g} ns for a T90 of {t90 * 1e9:.4g} ns")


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


def model_bench():
    vdd = spice.corner_parameter("vdd")
    vddpa = spice.corner_parameter("vddpa")
    code, vtune, _ = trim.trim(carrier.trim_measure(), carrier.TARGET_HZ, tolerance_hz=carrier.TRIM_TOLERANCE)
    other = code + 1 if code < 7 else code - 1
    parts, subcircuits = variants()
    osc, out = parts["hak24e_osc"], parts["hak24e_out"]
    inductance = 2 * carrier.tank_inductance()

    def reference():
        hertz, waves = carrier.frequency(code, vtune, "model_tx", carrier.TX_STOP, carrier.TX_SETTLE)
        return hertz, carrier.operating_figures(waves, hertz, carrier.TX_SETTLE)

    def output_stage():
        hertz, amplitude, common = oscillator_operating(osc, code, vtune)
        drive = drive_run(out, hertz, amplitude, common)
        on_ohm, feed_ohm = switch_run(out, drive["vgs_peak_v"])
        impedance, port = match_run(subcircuits, hertz)
        return hertz, amplitude, drive, on_ohm, feed_ohm, impedance, port

    def tuning(points):
        return [oscillator_frequency(osc, code, index * VTUNE_STEP, f"model_tune{index}") for index in points]

    def pushing():
        low = oscillator_frequency(osc, code, vtune, "model_push_low", step=carrier.FINE_STEP, supply=1 - carrier.PUSH)
        high = oscillator_frequency(osc, code, vtune, "model_push_high", step=carrier.FINE_STEP, supply=1 + carrier.PUSH)
        return carrier.pushing(low, high, vdd) * 1e6

    # two runs at a time: the whole circuit beside the block runs
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {
            "reference": pool.submit(reference),
            "output": pool.submit(output_stage),
            "tune_low": pool.submit(tuning, range(0, 3)),
            "tune_high": pool.submit(tuning, range(3, VTUNE_POINTS)),
            "other": pool.submit(oscillator_frequency, osc, other, 2 * VTUNE_STEP, "model_band"),
            "push": pool.submit(pushing),
            "start": pool.submit(oscillator_start, osc, code, vtune),
        }
        done = {name: job.result() for name, job in jobs.items()}

    reference_hz, reference_figures = done["reference"]
    hertz, amplitude, drive, on_ohm, feed_ohm, impedance, port = done["output"]
    load_ohm, net_eff = network(impedance, port)
    t90, level = done["start"]

    parameters = tank_parameters(done["tune_low"] + done["tune_high"], code, other, done["other"], inductance)
    parameters.update({"VDD_NOM_V": vdd, "PUSH_HZ_V": done["push"]})
    parameters.update(output_parameters(vddpa, load_ohm, feed_ohm, on_ohm, net_eff,
                                        drive["pdc_pa_mw"] * 1e-3, 10 ** (drive["pout_dbm"] / 10) * 1e-3))
    parameters.update({"T90_S": t90, "ENV_START": level})

    results = run_model(parameters, vtune, code, vdd, vddpa)
    model_agree(results)
    check_start(results, t90)
    error, worst = agreement({simulator: figures["pout_dbm"] for simulator, figures in results.items()},
                             reference_figures["pout_dbm"])

    spice.figure("code", code)
    spice.figure("vtune_v", vtune)
    print_parameters(parameters)
    spice.figure("tank_amplitude_v", amplitude)
    spice.figure("f_osc_ghz", hertz / 1e9)
    spice.figure("gate_peak_v", drive["vgs_peak_v"])
    spice.figure("pout_drive_dbm", drive["pout_dbm"])
    spice.figure("eff_drive_pct", drive["eff_pct"])
    print_model(results)
    spice.figure("pout_ref_dbm", reference_figures["pout_dbm"])
    spice.figure("f_ref_ghz", reference_hz / 1e9)
    spice.figure("eff_ref_pct", reference_figures["eff_pct"])
    print(f"* largest power error in {worst}", flush=True)
    spice.figure("pout_err_db", error)


def match_bench():
    """The match and the switch alone, with the class E constants of the ideal solution."""
    vdd = spice.corner_parameter("vdd")
    vddpa = spice.corner_parameter("vddpa")
    parts, subcircuits = variants()
    # with no drive run, the switch gate is held at VDD, about the peak that the buffer gives it
    on_ohm, feed_ohm = switch_run(parts["hak24e_out"], vdd)
    impedance, port = match_run(subcircuits, carrier.TARGET_HZ)
    load_ohm, net_eff = network(impedance, port)
    parameters = output_parameters(vddpa, load_ohm, feed_ohm, on_ohm, net_eff)
    parameters["VDD_NOM_V"] = vdd

    results = run_model(parameters, 0.6, 3, vdd, vddpa)
    model_agree(results)
    spice.figure("zin_re_ohm", impedance.real)
    spice.figure("zin_im_ohm", impedance.imag)
    print_parameters(parameters)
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
