"""Enable sequence: the whole circuit with hak24e_ctrl running in Icarus through d_cosim."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

import carrier
import measure
import spice
import trim

ROOT = spice.ROOT
SOURCES = [ROOT / "tb/sequence/hak24e_ctrl_cosim.sv", ROOT / "rtl/hak24e_ctrl.sv"]
LOGIC = "hak24e_ctrl.vvp"

# logic timing
CLOCK_PERIOD = 10e-9
CLOCK_EDGE = 2e-9
EDGE = 50e-12
RESET_RELEASE = 0.5e-9
REQUEST = 1e-9
SETTLE_CYCLES = 2
SETTLE_WIDTH = 8
# d_cosim output delay, in place of its 1 ns default
CLOCK_TO_OUTPUT = 100e-12
# The second request comes back two cycles after the release, so the off time holds it.
RETURN_CYCLES = 2

# transient settings
STEP = carrier.STEP
FINAL_WINDOW = 1e-9
SETTLE_GAP = 4e-9
SETTLED_DB = 0.2
# the trim's short runs land some 20 MHz from a long run's carrier at tt
SETTLED_HZ = trim.CHANNEL_HZ / 2
# how far an EN_OSC edge may land from its tank kick, which starts 0.2 ns early and runs 0.7 ns
KICK_SLIP = 0.3e-9

PINS = ("en_osc", "en_pa", "b2", "b1", "b0")
LOGIC_SUPPLY = "vlogic vlogic 0 {vsupply}"
PROBES = {"tankp": "v(xdut.tankp)", "tankn": "v(xdut.tankn)", "rfout": "v(rfout)", "ready": "v(ready)",
          "en_osc": "v(en_osc)", "en_pa": "v(en_pa)", "b2": "v(b2)", "b1": "v(b1)", "b0": "v(b0)"}


def rtl_parameter(name, path=SOURCES[1]):
    """The default of one whole-number parameter of hak24e_ctrl."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    found = re.findall(rf"(?m)^\s*parameter\s+int\s+{re.escape(name)}\s*=\s*(\S+?)\s*[,)]?\s*$", text)
    if len(found) != 1:
        raise spice.SimulationError(f"{path} gives {len(found)} defaults of {name}, expected one")
    if not found[0].isdigit():
        raise spice.SimulationError(f"{name} = {found[0]} in {path} is not a whole number")
    return int(found[0])


def compile_logic():
    """The control logic for Icarus, compiled into the run folder."""
    target = spice.workdir() / LOGIC
    command = ["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise spice.SimulationError("iverilog is not installed") from None
    if done.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"iverilog failed on the control logic: {(done.stderr or done.stdout).strip()}")
    return target


def edge_after(time, count=1):
    """Midpoint of the count-th rising clock edge after time."""
    return CLOCK_EDGE + CLOCK_PERIOD * (math.floor((time - CLOCK_EDGE) / CLOCK_PERIOD) + count)


def mid_cycle(time):
    """The first instant halfway between rising clock edges at or after time."""
    return CLOCK_EDGE + CLOCK_PERIOD * (math.ceil((time - CLOCK_EDGE - CLOCK_PERIOD / 2) / CLOCK_PERIOD) + 0.5)


def timeline(off_cycles=None, ready_cycles=None):
    """Request, enable and ready times of the run as the logic's timing puts them.

    The sequencer sees a request at the third edge after it (two synchroniser stages, then the
    state machine), and EN_OSC waits for the off time after reset or after EN_PA fell. The
    request falls half a cycle after ready, and the first request is read up to the clock edge
    that drops EN_PA, so the synchroniser's latency serves as settling time. The run stops half a
    cycle after the second ready, some 75 ns after EN_PA. The switch gate's bias leg has brought
    the port within 0.1 dB of its final power about 50 ns after EN_PA.
    """
    off_cycles = rtl_parameter("OFF_CYCLES") if off_cycles is None else off_cycles
    ready_cycles = rtl_parameter("READY_CYCLES") if ready_cycles is None else ready_cycles
    settle = max(SETTLE_CYCLES, 1) * CLOCK_PERIOD
    ready = max(ready_cycles, 1) * CLOCK_PERIOD
    times = {"request": REQUEST}
    times["osc"] = max(edge_after(REQUEST, 3), edge_after(RESET_RELEASE, off_cycles + 1)) + CLOCK_TO_OUTPUT
    times["pa"] = times["osc"] + settle
    times["ready"] = times["pa"] + ready
    times["release"] = mid_cycle(times["ready"])
    times["pa_off"] = edge_after(times["release"], 3) + CLOCK_TO_OUTPUT
    times["first_stop"] = times["pa_off"] - CLOCK_TO_OUTPUT
    times["second"] = times["release"] + RETURN_CYCLES * CLOCK_PERIOD
    off = max(off_cycles, 2) * CLOCK_PERIOD
    times["second_osc"] = max(edge_after(times["second"], 3) + CLOCK_TO_OUTPUT, times["pa_off"] + off)
    times["second_pa"] = times["second_osc"] + settle
    times["second_ready"] = times["second_pa"] + ready
    times["stop"] = mid_cycle(times["second_ready"])
    return times


def other_code(code):
    """A neighbouring band code, towards the middle of the bank."""
    if not 0 <= code <= 7:
        raise spice.SimulationError(f"band code {code} is outside 0 to 7")
    return code + 1 if code < 4 else code - 1


def logic_sources(code, second_code, times):
    """Clock, reset, request, band pins and settle count, as bench sources.

    The band pins move from the first code to the second halfway through the release.
    """
    high = "{vsupply}"

    def steps(start, *changes):
        points = [f"0 {start}"]
        level = start
        for time, value in changes:
            points.append(f"{time - EDGE / 2:.6g} {level} {time + EDGE / 2:.6g} {value}")
            level = value
        return f"pwl({' '.join(points)})"

    release, second = times["release"], times["second"]
    lines = [
        f"vclk clk 0 pulse(0 {high} {CLOCK_EDGE - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} "
        f"{CLOCK_PERIOD / 2 - EDGE:.6g} {CLOCK_PERIOD:.6g})",
        f"vrst rst_n 0 {steps(0, (RESET_RELEASE, high))}",
        f"vreq request 0 {steps(0, (REQUEST, high), (release, 0), (second, high))}",
        f"vhigh logic_high 0 {high}",
    ]
    band = []
    for bit in (2, 1, 0):
        first, then = ((value >> bit) & 1 for value in (code, second_code))
        if first == then:
            band.append("logic_high" if first else "0")
        else:
            lines.append(f"vband{bit} band{bit} 0 "
                         f"{steps(high if first else 0, ((release + second) / 2, high if then else 0))}")
            band.append(f"band{bit}")
    settle = ["logic_high" if (SETTLE_CYCLES >> bit) & 1 else "0" for bit in range(SETTLE_WIDTH - 1, -1, -1)]
    return lines, ["clk", "rst_n", "request", *band, *settle]


def logic(code, second_code, times):
    """hak24e_ctrl in d_cosim behind its bridges; its pins drive the kit buffers of carrier.bench."""
    sources, inputs = logic_sources(code, second_code, times)
    digital_in = [f"d_in{index}" for index in range(len(inputs))]
    outputs = ["en_osc_in", "en_pa_in", "ready", "b2_in", "b1_in", "b0_in"]
    digital_out = [f"d_out{index}" for index in range(len(outputs))]
    return "\n".join([
        *sources,
        ".model to_logic adc_bridge in_low={vsupply/2} in_high={vsupply/2} rise_delay=10p fall_delay=10p",
        f".model to_analog dac_bridge out_low=0 out_high={{vsupply}} out_undef={{vsupply/2}} "
        f"t_rise={EDGE:.3g} t_fall={EDGE:.3g}",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{LOGIC}"] delay={CLOCK_TO_OUTPUT:.3g}',
        f"alogic_in [{' '.join(inputs)}] [{' '.join(digital_in)}] to_logic",
        f"actrl [{' '.join(digital_in)}] [{' '.join(digital_out)}] ctrl",
        f"alogic_out [{' '.join(digital_out)}] [{' '.join(outputs)}] to_analog",
    ])


def circuit(code, vtune, second_code, times):
    """carrier.bench with its pin sources taken out, so the logic drives the pin buffers instead.

    The buffers' supply gets 0.1 ohm like the others. Fed straight from an ideal source, a run at
    0.2 ps stopped with a time step too small on that source's current as ready switched.
    """
    lines = carrier.bench(code, vtune).split("\n")
    sources = [line for line in lines if re.match(rf"v({'|'.join(PINS)})in\s", line)]
    if len(sources) != len(PINS):
        raise spice.SimulationError(f"carrier.bench has {len(sources)} pin sources, expected one each for {', '.join(PINS)}")
    if LOGIC_SUPPLY not in lines:
        raise spice.SimulationError(f"carrier.bench has no line '{LOGIC_SUPPLY}' for the pin buffers' supply")
    supply = ["vlogics vlogics 0 {vsupply}", "rlogic vlogics vlogic 0.1"]
    kept = [line for line in lines if line not in sources and line != LOGIC_SUPPLY]
    return "\n".join(supply + kept + [logic(code, second_code, times)])


def kick(start, name="ikick", length=carrier.KICK + 0.2e-9):
    """carrier.kick moved to start and renamed, so that one spans each expected EN_OSC edge.

    ngspice's PWL current source takes no delay, so the pairs are shifted here and written with
    enough digits for a 2 ps grid some tens of ns into the run.
    """
    text = carrier.kick(length)
    found = re.fullmatch(r"\S+ (\S+ \S+) pwl\((.*)\)", text.replace("\n+", " "), flags=re.S)
    if not found:
        raise spice.SimulationError("carrier.kick is not one PWL current source")
    numbers = [float(field) for field in found[2].split()]
    if len(numbers) % 2 or len(numbers) < 4:
        raise spice.SimulationError(f"carrier.kick holds {len(numbers)} numbers, not time and current pairs")
    pairs = [f"{start + time:.9g} {current:.4g}" for time, current in zip(numbers[0::2], numbers[1::2])]
    lines = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return f"{name} {found[1]} pwl(\n+ " + "\n+ ".join(lines) + " )"


def transient(code, vtune, second_code, times, step, name="sequence"):
    table = f"{name}.txt"
    vectors = [PROBES[key] for key in PROBES]
    body = "\n".join([
        circuit(code, vtune, second_code, times),
        kick(times["osc"] - 0.2e-9),
        kick(times["second_osc"] - 0.2e-9, "ikick2"),
        ".options method=trap",
        ".control",
        "save " + " ".join(vectors),
        f"tran {step:.3g} {times['stop']:.4g} 0 {step:.3g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {table} " + " ".join(vectors),
        ".endc",
    ])
    spice.run(name, body, minutes=60)
    columns = measure.read_columns(spice.workdir() / table, vectors)
    return {"time": columns["time"], **{key: columns[vector] for key, vector in PROBES.items()}}


def crossing_time(time, value, level, after=0.0, name="the signal", rising=True):
    """Time of the first crossing of level after the given time, rising or falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise measure.MeasureError(f"time and value arrays differ in shape or are too short ({time.shape} and {value.shape})")
    below, above = value[:-1] < level, value[1:] >= level
    hits = (below & above) if rising else (~below & ~above)
    crossing = np.nonzero(hits & (time[1:] > after))[0]
    if len(crossing) == 0:
        raise measure.MeasureError(f"{name} never {'rises' if rising else 'falls'} through {level:.3g} V after {after:.4g} s")
    k = crossing[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def edge_time(time, value, level, after=0.0, name="the signal"):
    """Time of the first rising crossing of level after the given time, for a signal that starts low."""
    if len(value) and np.asarray(value, dtype=float)[0] >= level:
        raise measure.MeasureError(f"{name} is already at {value[0]:.3g} V at the start, above the {level:.3g} V threshold")
    return crossing_time(time, value, level, after, name)


def period_powers(time, value, frequency, start, stop=None, resistance=50.0, points=64):
    """Mid times and fundamental power in watts of each whole period from start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not frequency > 0:
        raise measure.MeasureError(f"carrier of {frequency} Hz has no periods")
    period = 1.0 / frequency
    start = max(start, time[0])
    stop = time[-1] if stop is None else min(stop, time[-1])
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise measure.MeasureError(f"no whole period of {frequency:.4g} Hz between {start:.4g} s and {stop:.4g} s")
    grid = start + np.arange(count * points) * (period / points)
    samples = np.interp(grid, time, value) * np.exp(-2j * np.pi * frequency * grid)
    amplitudes = 2.0 * samples.reshape(count, points).mean(axis=1)
    mids = start + (np.arange(count) + 0.5) * period
    return mids, np.abs(amplitudes) ** 2 / 2 / resistance


def settled_power(mids, powers, window=FINAL_WINDOW, gap=SETTLE_GAP, tolerance_db=SETTLED_DB):
    """Mean power over the last window, once it agrees within tolerance_db with the window gap earlier."""
    mids = np.asarray(mids, dtype=float)
    powers = np.asarray(powers, dtype=float)
    end = mids[-1]
    last = powers[mids > end - window]
    earlier = powers[(mids > end - gap - window) & (mids <= end - gap)]
    if len(last) < 4 or len(earlier) < 4:
        raise measure.MeasureError(f"fewer than 4 periods in the last {window:.3g} s or in the one {gap:.3g} s before it")
    final, previous = last.mean(), earlier.mean()
    if not final > 0 or not previous > 0:
        raise measure.MeasureError("no carrier power at the port at the end of the run")
    drift = 10 * math.log10(final / previous)
    if abs(drift) > tolerance_db:
        raise measure.MeasureError(f"the carrier never settles: the power moves by {drift:+.3f} dB over the last "
                                   f"{gap * 1e9:.3g} ns, more than {tolerance_db} dB")
    return float(final)


def rise_time(mids, powers, final, fraction=0.9):
    """When the power first reaches fraction of final, between window midpoints."""
    mids = np.asarray(mids, dtype=float)
    powers = np.asarray(powers, dtype=float)
    level = fraction * final
    above = np.nonzero(powers >= level)[0]
    if len(above) == 0:
        raise measure.MeasureError(f"the port never reaches {100 * fraction:.0f} % of its final power")
    k = above[0]
    if k == 0:
        raise measure.MeasureError(f"already at {100 * fraction:.0f} % of the final power in the first window")
    return float(mids[k - 1] + (level - powers[k - 1]) * (mids[k] - mids[k - 1]) / (powers[k] - powers[k - 1]))


def band_code(time, pins, at, level):
    """The code on the band pins (most significant first) at the given time."""
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"no samples at {at:.4g} s to read the band pins")
    bits = [int(np.interp(at, time, pin) >= level) for pin in pins]
    return sum(bit << (len(bits) - 1 - index) for index, bit in enumerate(bits))


def request_figures(waves, code, expected_hz, start, stop, level):
    """The figures of one request from start, its carrier and power taken at stop.

    The expected carrier comes from a short run of the same code and VTUNE with both enables held
    high, so a carrier that ends away from it has not reached its operating point yet, whatever
    its power does. The leak is taken from EN_OSC to EN_PA, while the tank starts or retunes with
    the output stage off. Times are in ns from start.
    """
    time = waves["time"]
    osc = crossing_time(time, waves["en_osc"], level, start, "EN_OSC")
    pa = crossing_time(time, waves["en_pa"], level, start, "EN_PA")
    ready = crossing_time(time, waves["ready"], level, start, "ready")
    if not osc < pa:
        raise measure.MeasureError(f"EN_PA at {pa * 1e9:.3f} ns comes before EN_OSC at {osc * 1e9:.3f} ns")
    if not pa <= ready:
        raise measure.MeasureError(f"ready at {ready * 1e9:.3f} ns comes before EN_PA at {pa * 1e9:.3f} ns")
    if not ready < stop:
        raise measure.MeasureError(f"ready at {ready * 1e9:.3f} ns comes after the request's window ends at {stop * 1e9:.3f} ns")
    presented = band_code(time, [waves[pin] for pin in ("b2", "b1", "b0")], ready, level)
    if presented != code:
        raise measure.MeasureError(f"the band pins carry code {presented} at ready, not code {code}")

    window = (time >= stop - 2 * FINAL_WINDOW) & (time <= stop)
    tank = waves["tankp"] - waves["tankn"]
    hertz, _ = measure.carrier(time[window], tank[window], stop - 2 * FINAL_WINDOW, carrier.FLOOR_V)
    mids, powers = period_powers(time, waves["rfout"], hertz, osc, stop)
    if abs(hertz - expected_hz) > SETTLED_HZ:
        port = 10 * math.log10(max(powers[mids > mids[-1] - FINAL_WINDOW].mean(), 1e-30) / 1e-3)
        raise measure.MeasureError(f"the carrier never settles: it ends at {hertz / 1e9:.4f} GHz, "
                                   f"{(hertz - expected_hz) / 1e6:+.0f} MHz from the {expected_hz / 1e9:.4f} GHz "
                                   f"of code {code}, with {port:.1f} dBm at the port")
    final = settled_power(mids, powers)
    before = powers[mids + 0.5 / hertz <= pa]
    if len(before) == 0:
        raise measure.MeasureError("no whole period between EN_OSC and EN_PA")
    leak = before.max()
    if not leak > 0:
        raise measure.MeasureError("no power at all at the port before EN_PA, so the leak has no ratio")
    t90 = rise_time(mids, powers, final)
    return {
        "t_en_osc_ns": (osc - start) * 1e9,
        "t_en_pa_ns": (pa - start) * 1e9,
        "t_ready_ns": (ready - start) * 1e9,
        "t90_pout_ns": (t90 - start) * 1e9,
        "t90_after_en_pa_ns": (t90 - pa) * 1e9,
        "ready_margin_ns": (ready - t90) * 1e9,
        "f_ghz": hertz / 1e9,
        "pout_final_dbm": 10 * math.log10(final / 1e-3),
        "pout_before_en_pa_dbm": 10 * math.log10(leak / 1e-3),
        "leak_db": 10 * math.log10(final / leak),
    }


def figures(waves, codes, expected_hz, times, level):
    """Both requests' figures, the off times, and the worse of the two where a row judges them.

    codes and expected_hz hold the first and second request's band code and carrier. The first
    request's carrier is the trimmed one, so the power row takes it alone.
    """
    released = crossing_time(waves["time"], waves["en_pa"], level, times["release"], "EN_PA", rising=False)
    if not released > times["first_stop"]:
        raise measure.MeasureError(f"EN_PA fell at {released * 1e9:.3f} ns, inside the first request's window, "
                                   f"which ends at {times['first_stop'] * 1e9:.3f} ns")
    first = request_figures(waves, codes[0], expected_hz[0], times["request"], times["first_stop"], level)
    second = request_figures(waves, codes[1], expected_hz[1], times["second"], waves["time"][-1], level)
    # each tank kick was placed at the edge the timeline expects
    edges = {}
    for key, found, request in (("osc", first, "request"), ("second_osc", second, "second")):
        edges[key] = times[request] + found["t_en_osc_ns"] * 1e-9
        if abs(edges[key] - times[key]) > KICK_SLIP:
            raise measure.MeasureError(f"EN_OSC rose at {edges[key] * 1e9:.3f} ns, but the tank kick was placed "
                                       f"for {times[key] * 1e9:.3f} ns")
    if not released < edges["second_osc"]:
        raise measure.MeasureError("the second EN_OSC comes before the first EN_PA falls")
    results = {f"first_{name}": value for name, value in first.items()}
    results.update({f"second_{name}": value for name, value in second.items()})
    results["off_reset_ns"] = (edges["osc"] - RESET_RELEASE) * 1e9
    results["off_ns"] = (edges["second_osc"] - released) * 1e9
    results["leak_db"] = min(first["leak_db"], second["leak_db"])
    results["ready_margin_ns"] = min(first["ready_margin_ns"], second["ready_margin_ns"])
    results["pout_final_dbm"] = first["pout_final_dbm"]
    return results


def sequence():
    code, vtune, trimmed = trim.trim(carrier.trim_measure(), carrier.TARGET_HZ, tolerance_hz=carrier.TRIM_TOLERANCE)
    second_code = other_code(code)
    second_hz, _ = carrier.frequency(second_code, vtune, "second_band")
    times = timeline()
    compile_logic()
    waves = transient(code, vtune, second_code, times, STEP)
    results = figures(waves, (code, second_code), (trimmed, second_hz), times, spice.corner_parameter("vdd") / 2)
    spice.figure("code", code)
    spice.figure("second_code", second_code)
    spice.figure("vtune_v", vtune)
    for name, value in results.items():
        spice.figure(name, value)


if __name__ == "__main__":
    spice.main("sequence", sequence, measure.MeasureError, trim.TrimError)
