import math
from pathlib import Path

import numpy as np
import pytest

from measure import (MeasureError, average, carrier, device_stress, envelope, fundamental, harmonic, peak, power_dbm,
                     read_columns, read_wrdata, rising_crossings, startup_time, trough)

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 24.15e9
AMPLITUDE = 0.8


def uneven_time(stop, steps_per_period=200, seed=1):
    """Random steps between 0.5 and 1.5 times the nominal, like ngspice's."""
    nominal = 1 / FREQUENCY / steps_per_period
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / nominal) + 1) * nominal
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# carrier and fundamental

def test_carrier_frequency_and_amplitude():
    t = uneven_time(5e-9)
    v = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * t)
    frequency, amplitude = carrier(t, v, start=1e-9, floor=0.05)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-3)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-3)


def test_carrier_ignores_before_start():
    t = uneven_time(5e-9)
    v = np.where(t < 1e-9, 3.0, 1.0) * AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * t)
    assert carrier(t, v, start=1e-9, floor=0.05)[1] == pytest.approx(AMPLITUDE, rel=1e-3)


def test_dead_tank_fails():
    t = uneven_time(5e-9)
    v = 1e-3 * np.sin(2 * np.pi * FREQUENCY * t)
    with pytest.raises(MeasureError, match="dead tank"):
        carrier(t, v, start=1e-9, floor=0.05)


def test_too_few_crossings_fails():
    t = uneven_time(1.2e-9)
    v = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * t)
    with pytest.raises(MeasureError, match="too few crossings"):
        carrier(t, v, start=0.0, floor=0.05)


def test_rising_crossings_skip_falling_edges():
    # starts going down, so the first crossing (at half a period) is a falling one
    period = 1 / FREQUENCY
    t = uneven_time(3.2 * period)
    v = -np.sin(2 * np.pi * FREQUENCY * t)
    crossings = rising_crossings(t, v)
    assert crossings == pytest.approx([0.5 * period, 1.5 * period, 2.5 * period], rel=1e-4)
    assert rising_crossings(t, v, start=period) == pytest.approx([1.5 * period, 2.5 * period], rel=1e-4)


def test_fundamental_amplitude_and_phase():
    t = uneven_time(2e-9)
    phase = 2 * np.pi * FREQUENCY * t

    sine = fundamental(t, AMPLITUDE * np.sin(phase), FREQUENCY, start=0.5e-9)
    assert abs(sine) == pytest.approx(AMPLITUDE, rel=5e-3)
    assert math.degrees(np.angle(sine)) == pytest.approx(-90, abs=1)

    negated = fundamental(t, -AMPLITUDE * np.sin(phase), FREQUENCY, start=0.5e-9)
    assert math.degrees(np.angle(negated)) == pytest.approx(90, abs=1)

    cosine = fundamental(t, AMPLITUDE * np.cos(phase), FREQUENCY, start=0.5e-9)
    assert abs(cosine) == pytest.approx(AMPLITUDE, rel=5e-3)
    assert math.degrees(np.angle(cosine)) == pytest.approx(0, abs=1)


def test_fundamental_ignores_dc_and_harmonics():
    t = uneven_time(2e-9)
    phase = 2 * np.pi * FREQUENCY * t
    v = 1.2 + AMPLITUDE * np.cos(phase) + 0.3 * np.cos(2 * phase) + 0.1 * np.sin(3 * phase)
    assert fundamental(t, v, FREQUENCY, start=0.5e-9) == pytest.approx(AMPLITUDE, rel=5e-3, abs=5e-3)


def test_harmonics_of_a_known_wave():
    t = uneven_time(2e-9)
    phase = 2 * np.pi * FREQUENCY * t
    v = 1.2 + AMPLITUDE * np.cos(phase) + 0.3 * np.cos(2 * phase) + 0.1 * np.sin(3 * phase)
    assert abs(harmonic(t, v, FREQUENCY, 1, start=0.5e-9)) == pytest.approx(AMPLITUDE, rel=5e-3)
    assert abs(harmonic(t, v, FREQUENCY, 2, start=0.5e-9)) == pytest.approx(0.3, rel=1e-2)
    assert abs(harmonic(t, v, FREQUENCY, 3, start=0.5e-9)) == pytest.approx(0.1, rel=2e-2)
    assert math.degrees(np.angle(harmonic(t, v, FREQUENCY, 3, start=0.5e-9))) == pytest.approx(-90, abs=2)


def test_harmonic_needs_a_whole_order():
    t = uneven_time(2e-9)
    with pytest.raises(MeasureError, match="not a positive whole number"):
        harmonic(t, np.sin(2 * np.pi * FREQUENCY * t), FREQUENCY, 1.5, start=0.5e-9)


def test_fundamental_needs_four_periods():
    t = uneven_time(2e-9)
    v = np.sin(2 * np.pi * FREQUENCY * t)
    with pytest.raises(MeasureError, match="whole periods"):
        fundamental(t, v, FREQUENCY, start=1e-9, stop=1e-9 + 3.5 / FREQUENCY)


def test_power_dbm():
    assert power_dbm(0.5, 50) == pytest.approx(3.98, abs=0.005)
    assert power_dbm(-0.5j, 50) == pytest.approx(3.98, abs=0.005)
    with pytest.raises(MeasureError):
        power_dbm(0.5, 0)
    with pytest.raises(MeasureError):
        power_dbm(0.0, 50)


# window statistics

def test_average_on_uneven_steps():
    # a ramp from 0 to 1 over the window, sampled densely at one end
    t = np.concatenate((np.linspace(0, 0.1, 50), np.linspace(0.2, 1, 3)))
    assert average(t, t, 0.0) == pytest.approx(0.5, rel=1e-9)
    assert average(t, t, 0.5, 1.0) == pytest.approx(0.75, rel=1e-9)


def test_peak_and_trough_in_both_orders():
    t = np.arange(6.0)
    v = np.array([0.0, 3.0, -1.0, 2.0, -4.0, 0.0])
    assert peak(t, v, 0) == 3.0 and trough(t, v, 0) == -4.0
    assert peak(t, v[::-1], 0) == 3.0 and trough(t, v[::-1], 0) == -4.0
    assert peak(t, v, 2, 3) == 2.0 and trough(t, v, 2, 3) == -1.0
    with pytest.raises(MeasureError, match="empty window"):
        peak(t, v, 7)
    with pytest.raises(MeasureError, match="empty window"):
        trough(t, v, 3, 2)


# envelope and startup

def growing_sine(stop, edge, tau, start_fraction):
    """Logistic envelope from start_fraction of full amplitude at the edge, and its analytic 90 % time."""
    t = uneven_time(stop, steps_per_period=60)
    growth = np.exp(-np.clip(t - edge, 0, None) / tau)
    amplitude = AMPLITUDE / (1 + (1 / start_fraction - 1) * growth)
    t90 = tau * math.log(9 * (1 / start_fraction - 1))
    return t, amplitude * np.sin(2 * np.pi * FREQUENCY * t), t90


def test_envelope_follows_amplitude():
    t = uneven_time(1e-9, steps_per_period=60)
    v = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * t)
    times, amplitudes = envelope(t, v, FREQUENCY, start=0.1e-9)
    assert len(times) == math.floor(0.9e-9 * FREQUENCY)
    assert times[0] == pytest.approx(0.1e-9 + 0.5 / FREQUENCY)
    assert amplitudes == pytest.approx(AMPLITUDE, rel=3e-3)


def test_startup_time_matches_analytic():
    t, v, t90 = growing_sine(stop=10e-9, edge=1e-9, tau=0.3e-9, start_fraction=1e-3)
    measured = startup_time(t, v, FREQUENCY, edge=1e-9, settle=2e-9, floor=0.05)
    assert measured == pytest.approx(t90, rel=0.01)


def test_startup_already_running_fails():
    t = uneven_time(5e-9, steps_per_period=60)
    v = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * t)
    with pytest.raises(MeasureError, match="already running"):
        startup_time(t, v, FREQUENCY, edge=1e-9, settle=2e-9, floor=0.05)


def test_startup_dead_oscillator_fails():
    t, v, _ = growing_sine(stop=10e-9, edge=1e-9, tau=0.3e-9, start_fraction=1e-3)
    with pytest.raises(MeasureError, match="dead oscillator"):
        startup_time(t, v * 1e-3, FREQUENCY, edge=1e-9, settle=2e-9, floor=0.05)


# wrdata files

def test_read_wrdata_good_file():
    data = read_wrdata(CASES / "tank.txt", ["tank", "supply"])
    assert list(data) == ["time", "tank", "supply"]
    assert data["time"] == pytest.approx([0, 1e-12, 2e-12, 3.5e-12, 5e-12])
    assert data["tank"] == pytest.approx([0, 0.25, 0.5, -0.25, -0.5])
    assert data["supply"] == pytest.approx([1.2, 1.198, 1.195, 1.197, 1.2])


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "missing"),
    ("empty.txt", "empty"),
    ("token.txt", "non-numeric"),
    ("short_row.txt", "columns"),
    ("backwards.txt", "backwards"),
])
def test_read_wrdata_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, ["tank", "supply"])


def test_read_wrdata_wrong_vector_count():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "tank.txt", ["tank"])


def test_read_wrdata_non_finite_and_single_row(tmp_path):
    path = tmp_path / "inf.txt"
    path.write_text(" 0.0 1.0\n 1e-12 inf\n")
    with pytest.raises(MeasureError, match="non-finite"):
        read_wrdata(path, ["tank"])
    path.write_text(" 0.0 1.0\n 0.0 1.0\n")
    with pytest.raises(MeasureError, match="fewer than 2"):
        read_wrdata(path, ["tank"])


# node tables and device stress

NODE_VECTORS = ["v(xdut.drain)", "v(xdut.swg)", "v(vdd)"]


def test_read_columns_good_file():
    data = read_columns(CASES / "nodes.txt", NODE_VECTORS)
    assert list(data) == ["time"] + NODE_VECTORS
    assert data["time"] == pytest.approx([0, 1e-12, 2e-12, 3.5e-12])
    assert data["v(xdut.swg)"] == pytest.approx([0.5, -0.2, -0.2, 0.9])
    assert data["v(vdd)"][-1] == pytest.approx(1.201)


@pytest.mark.parametrize("name, vectors, message", [
    ("missing.txt", NODE_VECTORS, "missing"),
    ("empty.txt", NODE_VECTORS, "empty"),
    ("nodes_renamed.txt", NODE_VECTORS, "not time and the 3 vectors"),
    ("nodes.txt", NODE_VECTORS[::-1], "not time and the 3 vectors"),
    ("nodes.txt", NODE_VECTORS[:2], "not time and the 2 vectors"),
    ("nodes_garbled.txt", NODE_VECTORS, "not 4 numbers"),
])
def test_read_columns_bad_files(name, vectors, message):
    with pytest.raises(MeasureError, match=message):
        read_columns(CASES / name, vectors)


def test_device_stress_known_answer():
    nodes = {"d": np.array([0.2, 1.4, 0.0]), "g": np.array([0.9, -0.3, 0.6]), "s": np.array([0.0, 0.1, 0.0]),
             "b": np.array([-0.1, 0.0, 0.2])}
    worst = device_stress(nodes, [("m1", "d", "g", "s", "b")])
    assert worst["vgs"] == (pytest.approx(0.9), "m1")
    assert worst["vgd"] == (pytest.approx(1.7), "m1")
    assert worst["vds"] == (pytest.approx(1.3), "m1")
    assert worst["vgb"] == (pytest.approx(1.0), "m1")
    assert worst["vdb"] == (pytest.approx(1.4), "m1")
    assert worst["vsb"] == (pytest.approx(0.2), "m1")


def test_device_stress_sign_and_ground():
    # a PMOS-like device with its gate low: every difference is negative, and ground needs no vector
    nodes = {"vdd": np.full(3, 1.2), "d": np.array([1.1, 0.4, 0.8])}
    worst = device_stress(nodes, [("mp", "d", "0", "vdd", "vdd")])
    assert worst["vgs"] == (pytest.approx(1.2), "mp")
    assert worst["vgd"] == (pytest.approx(1.1), "mp")
    assert worst["vds"] == (pytest.approx(0.8), "mp")
    assert worst["vgb"] == (pytest.approx(1.2), "mp")
    assert worst["vsb"] == (pytest.approx(0.0), "mp")


def test_device_stress_gate_to_bulk_apart_from_source():
    # a varactor-like device: source and drain at a bias, gate swinging, bulk at ground
    nodes = {"g": np.array([0.2, 1.68, 0.9]), "sd": np.full(3, 0.4)}
    worst = device_stress(nodes, [("mv", "sd", "g", "sd", "0")])
    assert worst["vgs"] == (pytest.approx(1.28), "mv")
    assert worst["vgb"] == (pytest.approx(1.68), "mv")


@pytest.mark.parametrize("order", [1, -1])
def test_device_stress_picks_each_worst_in_either_order(order):
    nodes = {"a": np.array([0.0, 1.5]), "b": np.array([0.0, 0.5]), "c": np.array([0.8, 0.0])}
    devices = [("gate_stress", "b", "a", "0", "0"), ("drain_stress", "c", "0", "b", "b")][::order]
    worst = device_stress(nodes, devices)
    assert worst["vgs"] == (pytest.approx(1.5), "gate_stress")
    assert worst["vgd"] == (pytest.approx(1.0), "gate_stress")
    assert worst["vds"] == (pytest.approx(0.8), "drain_stress")
    assert worst["vgb"] == (pytest.approx(1.5), "gate_stress")
    assert worst["vdb"] == (pytest.approx(0.8), "drain_stress")


def test_device_stress_refuses_missing_input():
    with pytest.raises(MeasureError, match="node x was not saved"):
        device_stress({"d": np.zeros(2)}, [("m1", "d", "x", "0", "0")])
    with pytest.raises(MeasureError, match="no devices"):
        device_stress({"d": np.zeros(2)}, [])
