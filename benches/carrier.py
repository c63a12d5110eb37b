"""Whole-circuit carrier benches: tx, tune, pull and start."""

import math
import re
import sys

import numpy as np

import measure
import spice
import trim

TARGET_HZ = 24.15e9
FLOOR_V = 0.1
BOLTZMANN = 1.380649e-23

# transient settings
STEP = 0.5e-12
PULL_STEP = 0.2e-12
TRIM_STOP = 4e-9
TRIM_SETTLE = 1.8e-9
TRIM_TOLERANCE = 10e6
TX_STOP = 5e-9
TX_SETTLE = 3e-9
KICK = 0.5e-9

# pull loads: 100 ohm behind lossless 50 ohm lines at 24.15 GHz
PULL_LINES = (0, 45, 90, 135)

SAVED = ("tankp", "tankn", "rfout", "drain", "swg", "bufd", "ibuf", "idd", "ipa")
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


def bench(code, vtune, load="rl rfout 0 50", en_osc="dc {vdd}", en_pa="dc {vdd}", top="hak24e"):
    bits = [(code >> bit) & 1 for bit in (2, 1, 0)]
    pins = [driver(name, f"dc {{{bit}*vdd}}") for name, bit in zip(("b2", "b1", "b0"), bits)]
    return "\n".join([
        "* supplies through 0.1 ohm",
        "vdds vdds 0 {vdd}", "rdd vdds vdd 0.1",
        "vpas vpas 0 {vddpa}", "rpa vpas vddpa 0.1",
        "vlogic vlogic 0 {vdd}",
        "iref vdd iref 100u",
        f"vtunes vtunes 0 {vtune:.6g}", "rtune vtunes vtune 10k",
        *pins, driver("en_osc", en_osc), driver("en_pa", en_pa),
        f"xdut vdd vddpa 0 iref vtune b2 b1 b0 en_osc en_pa rfout {top}",
        load,
    ])


def transient(name, circuit, stop, step, noise=KICK):
    table = f"{name}.txt"
    body = "\n".join([
        circuit, kick(noise),
        ".options method=trap",
        ".control",
        "save " + " ".join(PROBES[key] for key in SAVED),
        f"tran {step:.3g} {stop:.4g} 0 {step:.3g}",
        f"wrdata {table} " + " ".join(PROBES[key] for key in SAVED),
        ".endc",
    ])
    spice.run(name, body)
    return measure.read_wrdata(spice.workdir() / table, list(SAVED))


def frequency(code, vtune, name, stop=TRIM_STOP, settle=TRIM_SETTLE, step=STEP, load="rl rfout 0 50"):
    waves = transient(name, bench(code, vtune, load), stop, step)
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


def tx():
    code, vtune, _ = trim.trim(trim_measure(), TARGET_HZ, tolerance_hz=TRIM_TOLERANCE)
    hertz, waves = frequency(code, vtune, "tx", TX_STOP, TX_SETTLE)
    spice.figure("code", code)
    spice.figure("vtune_v", vtune)
    spice.figure("f_ghz", hertz / 1e9)
    for name, value in operating_figures(waves, hertz, TX_SETTLE).items():
        spice.figure(name, value)


def tune():
    code, _ = trim.pick_code(trim_measure(), TARGET_HZ)
    low, _ = frequency(code, 0.0, "tune_low")
    high, _ = frequency(code, 1.2, "tune_high")
    spice.figure("code", code)
    spice.figure("fmin_ghz", min(low, high) / 1e9)
    spice.figure("fmax_ghz", max(low, high) / 1e9)
    spice.figure("tune_gain_ghz_v", (high - low) / 1.2 / 1e9)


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


def pull():
    code, vtune, _ = trim.trim(trim_measure(), TARGET_HZ, tolerance_hz=TRIM_TOLERANCE)
    for node, (magnitude, phase) in reflections().items():
        spice.figure(f"gamma_{node}_mag", magnitude)
        spice.figure(f"gamma_{node}_deg", phase)

    def run(name, load):
        hertz, waves = frequency(code, vtune, name, TX_STOP, TX_SETTLE, PULL_STEP, load)
        return hertz, operating_figures(waves, hertz, TX_SETTLE)

    reference, _ = run("pull_50", "rl rfout 0 50")
    # same load through a matched line: a different circuit and time grid for the same answer
    repeat, _ = run("pull_50_line", line(90, 50))
    shifts, stress = [], []
    for degrees in PULL_LINES:
        hertz, figures = run(f"pull_{degrees}", line(degrees, 100))
        shifts.append(abs(hertz - reference))
        stress.append(figures)
        spice.figure(f"shift_{degrees}_mhz", (hertz - reference) / 1e6)
    spice.figure("code", code)
    spice.figure("vtune_v", vtune)
    spice.figure("f50_ghz", reference / 1e9)
    spice.figure("floor_mhz", abs(repeat - reference) / 1e6)
    spice.figure("shift_mhz", max(shifts) / 1e6)
    # worst case over the four mismatched loads
    for name in ("vd_peak_v", "vgd_peak_v", "vgs_peak_v", "vbuf_peak_v"):
        spice.figure(f"{name[:-2]}_vswr_v", max(figures[name] for figures in stress))
    spice.figure("gate_swing_vswr_v", min(figures["gate_swing_v"] for figures in stress))
    spice.figure("ibuf_vswr_ma", min(figures["ibuf_ma"] for figures in stress))


def start():
    edge = 0.3e-9
    stop = 4.5e-9
    settle = 1.0e-9
    enable = f"pwl(0 0 {edge:.4g} 0 {edge + 20e-12:.4g} {{vdd}})"
    waves = transient("start", bench(3, 0.6, en_osc=enable, en_pa="dc 0"), stop, STEP, edge + KICK)
    tank = waves["tankp"] - waves["tankn"]
    hertz, amplitude = measure.carrier(waves["time"], tank, stop - settle, FLOOR_V, min_crossings=20)
    t90 = measure.startup_time(waves["time"], tank, hertz, edge, settle, FLOOR_V)
    spice.figure("f_ghz", hertz / 1e9)
    spice.figure("amplitude_v", amplitude)
    spice.figure("t90_ns", t90 * 1e9)


BENCHES = {"tx": tx, "tune": tune, "pull": pull, "start": start}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: carrier.py {'|'.join(BENCHES)}")
    try:
        BENCHES[sys.argv[1]]()
    except (measure.MeasureError, trim.TrimError, spice.SimulationError) as error:
        sys.exit(f"{sys.argv[1]}: {error}")
