"""Known answers for the sequence bench's measurements and its logic wrapper."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
import sequence
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
F = 24.15e9
PERIOD = 1 / F


def uneven_time(stop, steps_per_period=64, seed=3):
    nominal = PERIOD / steps_per_period
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / nominal) + 1) * nominal
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def ramp(time, at, high=1.2, edge=50e-12):
    return high * np.clip((time - at) / edge + 0.5, 0, 1)


# edges

def test_edge_time_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    assert sequence.edge_time(time, ramp(time, 3e-9), 0.6) == pytest.approx(3e-9, abs=1e-12)


def test_edge_time_takes_the_rising_edge_after_the_start():
    time = np.linspace(0, 10e-9, 1001)
    pulse = ramp(time, 2e-9) - ramp(time, 4e-9) + ramp(time, 7e-9)
    assert sequence.edge_time(time, pulse, 0.6) == pytest.approx(2e-9, abs=1e-12)
    assert sequence.edge_time(time, pulse, 0.6, after=3e-9) == pytest.approx(7e-9, abs=1e-12)


def test_edge_time_falling_signal_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError, match="is already at"):
        sequence.edge_time(time, 1.2 - ramp(time, 3e-9), 0.6)


def test_edge_time_missing_edge_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError, match="never rises"):
        sequence.edge_time(time, np.zeros_like(time), 0.6)
    with pytest.raises(MeasureError, match="never rises"):
        sequence.edge_time(time, ramp(time, 3e-9), 0.6, after=5e-9)


def test_edge_time_garbled_input_fails():
    with pytest.raises(MeasureError, match="differ in shape"):
        sequence.edge_time(np.linspace(0, 1, 10), np.zeros(9), 0.6)


def test_crossing_time_falling_edge():
    time = np.linspace(0, 10e-9, 1001)
    pulse = ramp(time, 2e-9) - ramp(time, 4e-9) + ramp(time, 7e-9)
    assert sequence.crossing_time(time, pulse, 0.6, rising=False) == pytest.approx(4e-9, abs=1e-12)
    assert sequence.crossing_time(time, pulse, 0.6, after=4.5e-9) == pytest.approx(7e-9, abs=1e-12)
    with pytest.raises(MeasureError, match="never falls"):
        sequence.crossing_time(time, pulse, 0.6, after=4.5e-9, rising=False)


# power in whole periods

def test_period_powers_known_answer():
    time = uneven_time(2e-9)
    amplitude = 0.7
    value = 0.3 + amplitude * np.sin(2 * np.pi * F * time) + 0.2 * np.sin(4 * np.pi * F * time)
    mids, powers = sequence.period_powers(time, value, F, 0.0)
    assert len(mids) == math.floor(2e-9 * F)
    assert mids[0] == pytest.approx(PERIOD / 2)
    assert powers == pytest.approx(np.full(len(powers), amplitude**2 / 2 / 50), rel=0.01)


def test_period_powers_follow_a_step():
    time = uneven_time(2e-9)
    value = np.where(time < 1e-9, 0.1, 1.0) * np.cos(2 * np.pi * F * time)
    mids, powers = sequence.period_powers(time, value, F, 0.0)
    early, late = powers[mids < 0.9e-9], powers[mids > 1.1e-9]
    assert early == pytest.approx(np.full(len(early), 0.01 / 100), rel=0.01)
    assert late == pytest.approx(np.full(len(late), 1.0 / 100), rel=0.01)


def test_period_powers_window_and_garbled_input():
    time = uneven_time(2e-9)
    with pytest.raises(MeasureError, match="no whole period"):
        sequence.period_powers(time, np.sin(2 * np.pi * F * time), F, 1.99e-9)
    with pytest.raises(MeasureError, match="no periods"):
        sequence.period_powers(time, np.sin(2 * np.pi * F * time), 0.0, 0.0)


# settled power and the 90 % time

def test_settled_power_known_answer():
    mids = np.arange(200) * PERIOD
    powers = np.full(200, 2e-3)
    assert sequence.settled_power(mids, powers) == pytest.approx(2e-3)


@pytest.mark.parametrize("drift", [1.05, 1 / 1.05])
def test_settled_power_still_moving_fails(drift):
    mids = np.arange(200) * PERIOD
    powers = np.where(mids > mids[-1] - sequence.SETTLE_GAP, 2e-3 * drift, 2e-3)
    with pytest.raises(MeasureError, match="never settles"):
        sequence.settled_power(mids, powers)


def test_settled_power_needs_two_windows():
    mids = np.arange(100) * PERIOD
    with pytest.raises(MeasureError, match="fewer than 4 periods"):
        sequence.settled_power(mids, np.full(100, 1e-3))


def test_rise_time_known_answer():
    mids = np.arange(2000) * 2e-12
    tau = 0.5e-9
    powers = 1e-3 * (1 - np.exp(-mids / tau))
    assert sequence.rise_time(mids, powers, 1e-3) == pytest.approx(tau * math.log(10), rel=1e-3)
    assert sequence.rise_time(mids, powers, 1e-3, fraction=0.5) == pytest.approx(tau * math.log(2), rel=1e-3)


def test_rise_time_fails_without_a_rise():
    mids = np.arange(100) * 2e-12
    with pytest.raises(MeasureError, match="never reaches"):
        sequence.rise_time(mids, np.full(100, 0.5e-3), 1e-3)
    with pytest.raises(MeasureError, match="first window"):
        sequence.rise_time(mids, np.full(100, 1e-3), 1e-3)


# the figures of one run: reset, a request, a release and a second request

F2 = F + 390e6
TIMES = {"request": 1e-9, "osc": 22.1e-9, "release": 60e-9, "first_stop": 62.9e-9, "second": 62e-9, "second_osc": 70.1e-9}
PA_OFF = 63e-9
OSC_OFF = 66e-9


def run(leaks=(0.01, 0.01), finals=(0.5, 0.4), pas=(42e-9, 80e-9), readies=(50e-9, 88e-9), stop=100e-9,
        second_hz=F2):
    time = uneven_time(stop)
    osc, second_osc = TIMES["osc"], TIMES["second_osc"]
    switch = (OSC_OFF + second_osc) / 2
    phase = np.where(time < switch, 2 * np.pi * F * time, 2 * np.pi * second_hz * time)
    first_on = (time > osc) & (time < PA_OFF)
    second_on = time > second_osc
    rise = [np.clip((time - pa) / 1e-9, 0, 1) for pa in pas]
    amplitude = np.full_like(time, 1e-6)
    amplitude = np.where(first_on, leaks[0] + (finals[0] - leaks[0]) * rise[0], amplitude)
    amplitude = np.where(second_on, leaks[1] + (finals[1] - leaks[1]) * rise[1], amplitude)
    tank = np.where((time > osc) & (time < OSC_OFF) | second_on, 0.4, 0.0)
    return {
        "time": time,
        "en_osc": ramp(time, osc) - ramp(time, OSC_OFF) + ramp(time, second_osc),
        "en_pa": ramp(time, pas[0]) - ramp(time, PA_OFF) + ramp(time, pas[1]),
        "ready": ramp(time, readies[0]) - ramp(time, PA_OFF) + ramp(time, readies[1]),
        "tankp": tank * np.sin(phase),
        "tankn": -tank * np.sin(phase),
        "rfout": amplitude * np.sin(phase),
        # code 5, then code 4
        "b2": ramp(time, osc),
        "b1": np.zeros_like(time),
        "b0": ramp(time, osc) - ramp(time, second_osc),
    }


def figures(waves, codes=(5, 4), expected=(F, F2)):
    return sequence.figures(waves, codes, expected, TIMES, 0.6)


def test_figures_known_answer():
    found = figures(run())
    assert found["first_t_en_osc_ns"] == pytest.approx(21.1, abs=0.01)
    assert found["first_t_en_pa_ns"] == pytest.approx(41.0, abs=0.01)
    assert found["first_t_ready_ns"] == pytest.approx(49.0, abs=0.01)
    assert found["second_t_en_osc_ns"] == pytest.approx(8.1, abs=0.01)
    assert found["second_t_en_pa_ns"] == pytest.approx(18.0, abs=0.01)
    assert found["second_t_ready_ns"] == pytest.approx(26.0, abs=0.01)
    assert found["off_ns"] == pytest.approx(7.1, abs=0.01)
    assert found["off_reset_ns"] == pytest.approx(21.6, abs=0.01)
    assert found["first_f_ghz"] == pytest.approx(F / 1e9, abs=0.01)
    assert found["second_f_ghz"] == pytest.approx(F2 / 1e9, abs=0.01)
    assert found["pout_final_dbm"] == pytest.approx(10 * math.log10(0.5**2 / 100 / 1e-3), abs=0.05)
    assert found["second_pout_final_dbm"] == pytest.approx(10 * math.log10(0.4**2 / 100 / 1e-3), abs=0.05)
    assert found["first_pout_before_en_pa_dbm"] == pytest.approx(10 * math.log10(0.01**2 / 100 / 1e-3), abs=0.05)
    assert found["first_leak_db"] == pytest.approx(20 * math.log10(0.5 / 0.01), abs=0.05)
    assert found["second_leak_db"] == pytest.approx(20 * math.log10(0.4 / 0.01), abs=0.05)
    assert found["leak_db"] == found["second_leak_db"]
    # amplitude reaches 90 % of the final power at sqrt(0.9) of the way up the 1 ns ramp
    for prefix, final, pa, ready in (("first", 0.5, 42.0, 50.0), ("second", 0.4, 80.0, 88.0)):
        reach = (math.sqrt(0.9) * final - 0.01) / (final - 0.01)
        assert found[f"{prefix}_t90_after_en_pa_ns"] == pytest.approx(reach, abs=0.03)
        assert found[f"{prefix}_ready_margin_ns"] == pytest.approx(ready - pa - reach, abs=0.03)
    assert found["first_t90_pout_ns"] == pytest.approx(41.0 + (math.sqrt(0.9) * 0.5 - 0.01) / 0.49, abs=0.03)


@pytest.mark.parametrize("leaks", [(0.01, 0.002), (0.002, 0.01)])
def test_figures_leak_is_the_worse_request(leaks):
    found = figures(run(leaks=leaks, finals=(0.5, 0.5)))
    worse = 20 * math.log10(0.5 / max(leaks))
    assert found["leak_db"] == pytest.approx(worse, abs=0.05)
    assert max(found["first_leak_db"], found["second_leak_db"]) == pytest.approx(20 * math.log10(0.5 / min(leaks)), abs=0.05)


@pytest.mark.parametrize("readies", [(44e-9, 88e-9), (50e-9, 82e-9)])
def test_figures_ready_margin_is_the_worse_request(readies):
    found = figures(run(finals=(0.5, 0.5), readies=readies))
    reach = (math.sqrt(0.9) * 0.5 - 0.01) / 0.49
    worse = min(readies[0] * 1e9 - 42.0, readies[1] * 1e9 - 80.0) - reach
    assert found["ready_margin_ns"] == pytest.approx(worse, abs=0.03)


@pytest.mark.parametrize("at", [30e-9, 75e-9])
def test_figures_leak_is_the_largest_window_before_en_pa(at):
    waves = run(finals=(0.5, 0.5))
    burst = (waves["time"] > at) & (waves["time"] < at + 1e-9)
    waves["rfout"] = np.where(burst, 0.05 * np.sin(2 * np.pi * (F if at < 60e-9 else F2) * waves["time"]), waves["rfout"])
    found = figures(waves)
    assert found["leak_db"] == pytest.approx(20 * math.log10(0.5 / 0.05), abs=0.1)


def test_figures_first_request_read_up_to_the_en_pa_edge():
    # the port holds its power from the release until the edge that drops EN_PA
    waves = run(finals=(0.5, 0.5))
    late = (waves["time"] > TIMES["release"] + 0.5e-9) & (waves["time"] < PA_OFF)
    waves["rfout"] = np.where(late, waves["rfout"] * 10 ** (0.1 / 20), waves["rfout"])
    found = figures(waves)
    assert found["pout_final_dbm"] == pytest.approx(10 * math.log10(0.5**2 / 100 / 1e-3) + 0.1, abs=0.02)


@pytest.mark.parametrize("stop", [63.5e-9, 70e-9])
def test_figures_en_pa_falling_inside_the_first_window_fails(stop, monkeypatch):
    monkeypatch.setitem(TIMES, "first_stop", stop)
    with pytest.raises(MeasureError, match="inside the first request's window"):
        figures(run())


def test_figures_port_after_the_release_is_no_leak():
    # the first transmission's tail before the second EN_OSC belongs to the release
    waves = run(finals=(0.5, 0.5))
    tail = (waves["time"] > PA_OFF) & (waves["time"] < TIMES["second_osc"] - 0.5e-9)
    waves["rfout"] = np.where(tail, 0.3 * np.sin(2 * np.pi * F * waves["time"]), waves["rfout"])
    assert figures(waves)["leak_db"] == pytest.approx(20 * math.log10(0.5 / 0.01), abs=0.05)


@pytest.mark.parametrize("second", [False, True])
def test_figures_without_ready_fail(second):
    waves = run()
    later = waves["time"] > TIMES["second"]
    waves["ready"] = np.where(later, 0.0, waves["ready"]) if second else np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="ready never rises"):
        figures(waves)


@pytest.mark.parametrize("readies", [(41e-9, 88e-9), (50e-9, 79e-9)])
def test_figures_ready_before_en_pa_fails(readies):
    with pytest.raises(MeasureError, match="before EN_PA"):
        figures(run(readies=readies))


def test_figures_en_pa_before_osc_fails():
    with pytest.raises(MeasureError, match="before EN_OSC"):
        figures(run(pas=(42e-9, 69e-9), readies=(50e-9, 80e-9)))


@pytest.mark.parametrize("codes", [(4, 4), (1, 4), (5, 5), (5, 0)])
def test_figures_wrong_band_fails(codes):
    with pytest.raises(MeasureError, match="carry code"):
        figures(run(), codes=codes)


def test_band_code_reads_most_significant_first():
    time = np.linspace(0, 10e-9, 101)
    high, low = np.full(101, 1.2), np.zeros(101)
    assert sequence.band_code(time, [high, low, low], 5e-9, 0.6) == 4
    assert sequence.band_code(time, [low, high, high], 5e-9, 0.6) == 3
    assert sequence.band_code(time, [low, high, ramp(time, 6e-9)], 5e-9, 0.6) == 2
    with pytest.raises(MeasureError, match="no samples"):
        sequence.band_code(time, [low, low, low], 11e-9, 0.6)


def test_figures_dead_tank_fails():
    waves = run()
    waves["tankp"] = waves["tankn"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="dead tank"):
        figures(waves)


@pytest.mark.parametrize("offset", [150e6, -150e6])
@pytest.mark.parametrize("second", [False, True])
def test_figures_carrier_away_from_its_code_fails(offset, second):
    expected = (F, F2 + offset) if second else (F + offset, F2)
    with pytest.raises(MeasureError, match="never settles: it ends at"):
        figures(run(), expected=expected)
    near = (F, F2 + offset / 3) if second else (F + offset / 3, F2)
    assert figures(run(), expected=near)["second_f_ghz"] == pytest.approx(F2 / 1e9, abs=0.01)


def test_figures_second_carrier_taken_after_the_retune():
    # a second request that kept the first carrier lands 390 MHz from its code's
    with pytest.raises(MeasureError, match="never settles: it ends at 24.15"):
        figures(run(second_hz=F))


@pytest.mark.parametrize("pas", [((58e-9, 80e-9)), ((42e-9, 96e-9))])
def test_figures_unsettled_carrier_fails(pas):
    with pytest.raises(MeasureError, match="never settles"):
        figures(run(pas=pas, readies=(pas[0] + 1e-9, pas[1] + 1e-9)))


@pytest.mark.parametrize("key", ["osc", "second_osc"])
def test_figures_fail_when_a_kick_misses_its_edge(key, monkeypatch):
    waves = run()
    monkeypatch.setitem(TIMES, key, TIMES[key] + 1e-9)
    with pytest.raises(MeasureError, match="tank kick"):
        figures(waves)


# timing of the run

def test_timeline_known_answer():
    # reset ends at 0.5 ns and the request comes at 1 ns; edges at 2, 12, 22, 32 ns
    times = sequence.timeline(off_cycles=3, ready_cycles=6)
    delay = sequence.CLOCK_TO_OUTPUT
    assert times["osc"] == pytest.approx(32e-9 + delay)
    assert times["pa"] == pytest.approx(52e-9 + delay)
    assert times["ready"] == pytest.approx(112e-9 + delay)
    # the request falls half a cycle after ready, and EN_PA three edges later
    assert times["release"] == pytest.approx(117e-9)
    assert times["pa_off"] == pytest.approx(142e-9 + delay)
    assert times["first_stop"] == pytest.approx(142e-9)
    assert times["second"] == pytest.approx(137e-9)
    # the second request is seen at 162 ns, but the off time holds EN_OSC until 172 ns
    assert times["second_osc"] == pytest.approx(172e-9 + delay)
    assert times["second_ready"] == pytest.approx(252e-9 + delay)
    assert times["stop"] == pytest.approx(257e-9)


def test_timeline_without_an_off_time():
    times = sequence.timeline(off_cycles=0, ready_cycles=1)
    assert times["osc"] == pytest.approx(22e-9 + sequence.CLOCK_TO_OUTPUT)
    assert times["ready"] == pytest.approx(times["pa"] + 10e-9)
    assert times["second_osc"] == pytest.approx(times["pa_off"] + 20e-9)


def test_clock_helpers():
    assert sequence.edge_after(1e-9) == pytest.approx(2e-9)
    assert sequence.edge_after(2.5e-9, 3) == pytest.approx(32e-9)
    assert sequence.mid_cycle(7e-9) == pytest.approx(7e-9)
    assert sequence.mid_cycle(7.1e-9) == pytest.approx(17e-9)


def test_rtl_parameter_reads_the_defaults(tmp_path):
    assert sequence.rtl_parameter("SETTLE_WIDTH") == sequence.SETTLE_WIDTH
    assert sequence.rtl_parameter("OFF_CYCLES") >= 2
    assert sequence.rtl_parameter("READY_CYCLES") >= 1
    garbled = tmp_path / "ctrl.sv"
    garbled.write_text("module m #(\n  parameter int OFF_CYCLES = three,\n  parameter int READY_CYCLES = 4\n);\n")
    assert sequence.rtl_parameter("READY_CYCLES", garbled) == 4
    with pytest.raises(sequence.spice.SimulationError, match="not a whole number"):
        sequence.rtl_parameter("OFF_CYCLES", garbled)
    with pytest.raises(sequence.spice.SimulationError, match="0 defaults"):
        sequence.rtl_parameter("SETTLE_CYCLES", garbled)
    with pytest.raises(sequence.spice.SimulationError, match="0 defaults"):
        sequence.rtl_parameter("OFF_CYCLES", tmp_path / "missing.sv")


def test_other_code():
    assert [sequence.other_code(code) for code in range(8)] == [1, 2, 3, 4, 3, 4, 5, 6]
    with pytest.raises(sequence.spice.SimulationError):
        sequence.other_code(8)


# the logic in d_cosim, alone

def logic_run(folder, code, second_code, times):
    folder.mkdir(exist_ok=True)
    deck = folder / "logic.sp"
    outputs = "v(en_osc_in) v(en_pa_in) v(ready) v(b2_in) v(b1_in) v(b0_in)"
    deck.write_text("\n".join([
        "* hak24e_ctrl alone in d_cosim",
        ".param vsupply=1.2",
        sequence.logic(code, second_code, times),
        "rload_osc en_osc_in 0 10k", "rload_pa en_pa_in 0 10k",
        ".control", f"tran 10p {times['stop']:.4g}", "set wr_singlescale", "set wr_vecnames",
        f"wrdata logic.txt {outputs}", ".endc", ".end", "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.read_columns(folder / "logic.txt", outputs.split())


def test_logic_in_d_cosim(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sequence.compile_logic()
    times = sequence.timeline()
    waves = logic_run(tmp_path, 6, 1, times)
    time = waves["time"]

    def rises(pin, after):
        return sequence.crossing_time(time, waves[f"v({pin})"], 0.6, after)

    def falls(pin, after):
        return sequence.crossing_time(time, waves[f"v({pin})"], 0.6, after, rising=False)

    assert rises("en_osc_in", 0) == pytest.approx(times["osc"], abs=0.1e-9)
    assert rises("en_pa_in", 0) == pytest.approx(times["pa"], abs=0.1e-9)
    assert rises("ready", 0) == pytest.approx(times["ready"], abs=0.1e-9)
    assert falls("en_pa_in", times["release"]) == pytest.approx(times["pa_off"], abs=0.1e-9)
    assert falls("ready", times["release"]) == pytest.approx(times["pa_off"], abs=0.1e-9)
    assert falls("en_osc_in", times["release"]) == pytest.approx(times["pa_off"] + sequence.CLOCK_PERIOD, abs=0.1e-9)
    assert rises("en_osc_in", times["second"]) == pytest.approx(times["second_osc"], abs=0.1e-9)
    assert rises("en_pa_in", times["second"]) == pytest.approx(times["second_pa"], abs=0.1e-9)
    assert rises("ready", times["second"]) == pytest.approx(times["second_ready"], abs=0.1e-9)
    # band 6 with the first EN_OSC, band 1 with the second, most significant bit first
    for pin, first, second in (("b2_in", 1, 0), ("b1_in", 1, 0), ("b0_in", 0, 1)):
        for at, bit in ((times["pa"], first), (times["second_pa"], second)):
            assert (np.interp(at, time, waves[f"v({pin})"]) > 0.6) == bool(bit)
    assert falls("b2_in", times["release"]) == pytest.approx(times["second_osc"], abs=0.1e-9)
    assert rises("b0_in", times["release"]) == pytest.approx(times["second_osc"], abs=0.1e-9)


@pytest.mark.parametrize("source", ["sequence_garbled.sv", "sequence_missing.sv"])
def test_logic_compile_fails_on_a_bad_source(tmp_path, monkeypatch, source):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sequence, "SOURCES", [sequence.SOURCES[0], CASES / source])
    with pytest.raises(sequence.spice.SimulationError, match="iverilog failed"):
        sequence.compile_logic()


# the deck

def test_kick_is_the_carrier_kick_moved():
    original = sequence.carrier.kick(sequence.carrier.KICK + 0.2e-9).replace("\n+", " ")
    moved = sequence.kick(21.9e-9, "ikick2").replace("\n+", " ")
    assert moved.split(" pwl(")[0] == "ikick2 " + original.split(" pwl(")[0].split(" ", 1)[1]
    before = [float(field) for field in original.split("pwl(")[1].rstrip(" )").split()]
    after = [float(field) for field in moved.split("pwl(")[1].rstrip(" )").split()]
    assert after[1::2] == before[1::2]
    times = np.array(after[0::2])
    assert times[0] == pytest.approx(21.9e-9)
    assert np.diff(times) == pytest.approx(np.diff(before[0::2]), rel=1e-3)


def test_circuit_hands_the_pins_to_the_logic():
    times = sequence.timeline(off_cycles=3, ready_cycles=6)
    deck = sequence.circuit(5, 0.6, 4, times)
    for pin in sequence.PINS:
        assert f"v{pin}in " not in deck
        assert f"xdrive_{pin} {pin} {pin}_in vlogic 0 sg13g2_buf_4" in deck
    assert "vlogic vlogic 0" not in deck and "rlogic vlogics vlogic 0.1" in deck
    assert "alogic_out [d_out0 d_out1 d_out2 d_out3 d_out4 d_out5] [en_osc_in en_pa_in ready b2_in b1_in b0_in]" in deck
    # band 5 then 4 and settle count 2 on the logic's inputs, most significant bit first
    inputs = deck.split("alogic_in [")[1].split("]")[0].split()
    assert inputs[3:6] == ["logic_high", "0", "band0"]
    assert inputs[6:] == ["0"] * 6 + ["logic_high", "0"]
    # b0 drops between the release and the second request, clear of the clock edges
    source = next(line for line in deck.split("\n") if line.startswith("vband0 band0 0 pwl("))
    points = [field for field in source.split("pwl(")[1].rstrip(")").split()]
    assert points[:2] == ["0", "{vsupply}"] and points[-1] == "0"
    assert float(points[-2]) == pytest.approx(127e-9 + sequence.EDGE / 2)
    request = next(line for line in deck.split("\n") if line.startswith("vreq request 0 pwl("))
    edges = [float(field) for field in request.split("pwl(")[1].rstrip(")").split()[2::2]]
    assert edges == pytest.approx(np.repeat([1e-9, 117e-9, 137e-9], 2) + np.tile([-1, 1], 3) * sequence.EDGE / 2)


def test_circuit_fails_when_the_pin_sources_move(monkeypatch):
    original = sequence.carrier.bench
    monkeypatch.setattr(sequence.carrier, "bench", lambda code, vtune: original(code, vtune).replace("ven_pain", "ven_pa_source"))
    with pytest.raises(sequence.spice.SimulationError, match="4 pin sources"):
        sequence.circuit(5, 0.6, 4, sequence.timeline(3, 6))


def test_circuit_fails_without_the_buffer_supply(monkeypatch):
    original = sequence.carrier.bench
    monkeypatch.setattr(sequence.carrier, "bench", lambda code, vtune: original(code, vtune).replace("vlogic vlogic", "vlog vlogic"))
    with pytest.raises(sequence.spice.SimulationError, match="pin buffers' supply"):
        sequence.circuit(5, 0.6, 4, sequence.timeline(3, 6))
