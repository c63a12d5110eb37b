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


# the figures of one run

def run(ready_at=42e-9, osc_at=22e-9, leak=0.01, final=0.5, stop=52e-9):
    time = uneven_time(stop)
    phase = 2 * np.pi * F * time
    ramp_up = np.clip((time - ready_at) / 1e-9, 0, 1)
    return {
        "time": time,
        "en_osc": ramp(time, osc_at),
        "en_pa": ramp(time, ready_at + 0.1e-9),
        "ready": ramp(time, ready_at),
        "tankp": np.where(time > osc_at, 0.4, 0.0) * np.sin(phase),
        "tankn": -np.where(time > osc_at, 0.4, 0.0) * np.sin(phase),
        "rfout": (np.where(time > osc_at, leak, 1e-6) + (final - leak) * ramp_up) * np.sin(phase),
        "b2": ramp(time, osc_at),
        "b1": np.zeros_like(time),
        "b0": ramp(time, osc_at),
    }


def test_figures_known_answer():
    found = sequence.figures(run(), 5, F, 1e-9, 0.6)
    assert found["t_en_osc_ns"] == pytest.approx(21.0, abs=0.01)
    assert found["t_ready_ns"] == pytest.approx(41.0, abs=0.01)
    assert found["t_en_pa_ns"] == pytest.approx(41.1, abs=0.01)
    assert found["f_ghz"] == pytest.approx(24.15, abs=0.01)
    assert found["pout_final_dbm"] == pytest.approx(10 * math.log10(0.5**2 / 100 / 1e-3), abs=0.05)
    assert found["pout_before_ready_dbm"] == pytest.approx(10 * math.log10(0.01**2 / 100 / 1e-3), abs=0.05)
    assert found["leak_db"] == pytest.approx(20 * math.log10(0.5 / 0.01), abs=0.05)
    # amplitude reaches 90 % of the final power at sqrt(0.9) of the way up the 1 ns ramp
    reach = (math.sqrt(0.9) * 0.5 - 0.01) / (0.5 - 0.01)
    assert found["t90_pout_ns"] == pytest.approx(41.0 + reach, abs=0.03)


def test_figures_leak_is_the_largest_window_before_ready():
    waves = run()
    burst = (waves["time"] > 30e-9) & (waves["time"] < 31e-9)
    waves["rfout"] = np.where(burst, 0.05 * np.sin(2 * np.pi * F * waves["time"]), waves["rfout"])
    found = sequence.figures(waves, 5, F, 1e-9, 0.6)
    assert found["leak_db"] == pytest.approx(20 * math.log10(0.5 / 0.05), abs=0.1)


def test_figures_without_ready_fail():
    waves = run()
    waves["ready"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="never rises"):
        sequence.figures(waves, 5, F, 1e-9, 0.6)


def test_figures_ready_before_osc_fails():
    with pytest.raises(MeasureError, match="before EN_OSC"):
        sequence.figures(run(osc_at=43e-9), 5, F, 1e-9, 0.6)


@pytest.mark.parametrize("code", [4, 1])
def test_figures_wrong_band_fails(code):
    with pytest.raises(MeasureError, match="carry code 5"):
        sequence.figures(run(), code, F, 1e-9, 0.6)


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
        sequence.figures(waves, 5, F, 1e-9, 0.6)


@pytest.mark.parametrize("offset", [150e6, -150e6])
def test_figures_carrier_away_from_the_trim_fails(offset):
    with pytest.raises(MeasureError, match="never settles: it ends at 24.15"):
        sequence.figures(run(), 5, F + offset, 1e-9, 0.6)
    assert sequence.figures(run(), 5, F + offset / 3, 1e-9, 0.6)["f_ghz"] == pytest.approx(24.15, abs=0.01)


def test_figures_unsettled_carrier_fails():
    with pytest.raises(MeasureError, match="never settles"):
        sequence.figures(run(ready_at=48e-9), 5, F, 1e-9, 0.6)


# the logic in d_cosim, alone

def logic_run(folder, code):
    folder.mkdir(exist_ok=True)
    deck = folder / "logic.sp"
    outputs = "v(en_osc_in) v(en_pa_in) v(ready) v(b2_in) v(b1_in) v(b0_in)"
    deck.write_text("\n".join([
        "* hak24e_ctrl alone in d_cosim",
        ".param vsupply=1.2",
        sequence.logic(code),
        "rload_osc en_osc_in 0 10k", "rload_pa en_pa_in 0 10k",
        ".control", "tran 10p 60n", "set wr_singlescale", "set wr_vecnames",
        f"wrdata logic.txt {outputs}", ".endc", ".end", "",
    ]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.read_columns(folder / "logic.txt", outputs.split())


def test_logic_in_d_cosim(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sequence.compile_logic()
    waves = logic_run(tmp_path, 6)
    time = waves["time"]
    osc, ready = sequence.expected_times()
    assert sequence.edge_time(time, waves["v(en_osc_in)"], 0.6) == pytest.approx(osc, abs=0.1e-9)
    assert sequence.edge_time(time, waves["v(ready)"], 0.6) == pytest.approx(ready, abs=0.1e-9)
    assert sequence.edge_time(time, waves["v(en_pa_in)"], 0.6) == pytest.approx(ready, abs=0.1e-9)
    # band 6 is captured at the request and presented with EN_OSC, most significant bit first
    assert sequence.edge_time(time, waves["v(b2_in)"], 0.6) == pytest.approx(osc, abs=0.1e-9)
    assert sequence.edge_time(time, waves["v(b1_in)"], 0.6) == pytest.approx(osc, abs=0.1e-9)
    assert waves["v(b0_in)"].max() < 0.1


@pytest.mark.parametrize("source", ["sequence_garbled.sv", "sequence_missing.sv"])
def test_logic_compile_fails_on_a_bad_source(tmp_path, monkeypatch, source):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sequence, "SOURCES", [sequence.SOURCES[0], CASES / source])
    with pytest.raises(sequence.spice.SimulationError, match="iverilog failed"):
        sequence.compile_logic()


# the deck

def test_expected_times_known_answer():
    # request at 1 ns, rising edges at 2, 12, 22 ns: two synchroniser stages, then IDLE sees it
    osc, ready = sequence.expected_times()
    assert osc == pytest.approx(22e-9 + sequence.CLOCK_TO_OUTPUT)
    assert ready == pytest.approx(osc + sequence.SETTLE_CYCLES * sequence.CLOCK_PERIOD)


def test_kick_is_the_carrier_kick_moved():
    original = sequence.carrier.kick(sequence.carrier.KICK + 0.2e-9).replace("\n+", " ")
    moved = sequence.kick(21.9e-9).replace("\n+", " ")
    assert moved.split(" pwl(")[0] == original.split(" pwl(")[0]
    before = [float(field) for field in original.split("pwl(")[1].rstrip(" )").split()]
    after = [float(field) for field in moved.split("pwl(")[1].rstrip(" )").split()]
    assert after[1::2] == before[1::2]
    times = np.array(after[0::2])
    assert times[0] == pytest.approx(21.9e-9)
    assert np.diff(times) == pytest.approx(np.diff(before[0::2]), rel=1e-3)


def test_circuit_hands_the_pins_to_the_logic():
    deck = sequence.circuit(5, 0.6)
    for pin in sequence.PINS:
        assert f"v{pin}in " not in deck
        assert f"xdrive_{pin} {pin} {pin}_in vlogic 0 sg13g2_buf_4" in deck
    assert "vlogic vlogic 0" not in deck and "rlogic vlogics vlogic 0.1" in deck
    assert "alogic_out [d_out0 d_out1 d_out2 d_out3 d_out4 d_out5] [en_osc_in en_pa_in ready b2_in b1_in b0_in]" in deck
    # band 5 and settle count 2 on the logic's inputs, most significant bit first
    inputs = deck.split("alogic_in [")[1].split("]")[0].split()
    assert inputs[3:6] == ["logic_high", "0", "logic_high"]
    assert inputs[6:] == ["0"] * 6 + ["logic_high", "0"]


def test_circuit_fails_when_the_pin_sources_move(monkeypatch):
    original = sequence.carrier.bench
    monkeypatch.setattr(sequence.carrier, "bench", lambda code, vtune: original(code, vtune).replace("ven_pain", "ven_pa_source"))
    with pytest.raises(sequence.spice.SimulationError, match="4 pin sources"):
        sequence.circuit(5, 0.6)


def test_circuit_fails_without_the_buffer_supply(monkeypatch):
    original = sequence.carrier.bench
    monkeypatch.setattr(sequence.carrier, "bench", lambda code, vtune: original(code, vtune).replace("vlogic vlogic", "vlog vlogic"))
    with pytest.raises(sequence.spice.SimulationError, match="pin buffers' supply"):
        sequence.circuit(5, 0.6)
