"""Known answers for the release bench's measurements."""

import numpy as np
import pytest

import release
from measure import MeasureError

F = 24.15e9


def decay(tau=2e-9, on=16e-3, floor=5e-3, stop=40e-9):
    """Buffer current falling from on with time constant tau at the edge, plus carrier ripple; VDD adds floor."""
    time = np.linspace(0, stop, 400001)
    after = np.clip(time - release.EDGE, 0, None)
    buffer = on * np.exp(-after / tau) * (1 + 0.3 * np.sin(2 * np.pi * F * time))
    return time, buffer, buffer + floor


def test_release_figures_known_answer():
    time, buffer, supply = decay()
    found = release.release_figures(time, buffer, supply)
    assert found["ibuf_on_ma"] == pytest.approx(16.0, rel=1e-3)
    assert found["idd_on_ma"] == pytest.approx(21.0, rel=1e-3)
    # the mean of an exponential over a window centred on t is a little above its value at t
    for delay in (10, 30):
        expected = 16.0 * np.exp(-delay / 2) * np.sinh(0.125) / 0.125
        assert found[f"ibuf_{delay}ns_ma"] == pytest.approx(expected, rel=1e-2)
        assert found[f"ibuf_{delay}ns_pct"] == pytest.approx(100 * expected / 16.0, rel=1e-2)
        assert found[f"idd_{delay}ns_ma"] == pytest.approx(5.0 + expected, rel=1e-3)


def test_release_figures_slow_release_shows():
    # a release with 30 ns of time constant leaves 72 % at 10 ns, against 0.7 % for 2 ns
    slow = release.release_figures(*decay(tau=30e-9))
    fast = release.release_figures(*decay(tau=2e-9))
    assert slow["ibuf_10ns_pct"] == pytest.approx(100 * np.exp(-1 / 3), rel=1e-2)
    assert fast["ibuf_10ns_pct"] == pytest.approx(100 * np.exp(-5) * np.sinh(0.125) / 0.125, rel=1e-2)


def test_release_figures_swapped_currents():
    # the VDD current holds the oscillator's floor, so swapping it in for the buffer's shows at once
    time, buffer, supply = decay()
    found = release.release_figures(time, supply, buffer)
    assert found["ibuf_10ns_pct"] > 20


def test_release_figures_buffer_never_on_fails():
    time, buffer, supply = decay(on=0.0)
    with pytest.raises(MeasureError, match="never ran"):
        release.release_figures(time, buffer, supply)


def test_release_figures_run_too_short_fails():
    time, buffer, supply = decay(stop=30e-9)
    with pytest.raises(MeasureError, match="no samples"):
        release.release_figures(time, buffer, supply)


def test_release_figures_garbled_input_fails():
    time, buffer, supply = decay()
    with pytest.raises(MeasureError, match="differ in shape"):
        release.release_figures(time, buffer[:-1], supply)


def test_carrier_step_known_answer_and_sign():
    up = release.carrier_step(24.163e9, 24.130e9)
    assert up["step_mhz"] == pytest.approx(33.0)
    assert up["step_abs_mhz"] == pytest.approx(33.0)
    down = release.carrier_step(24.130e9, 24.163e9)
    assert down["step_mhz"] == pytest.approx(-33.0)
    assert down["step_abs_mhz"] == pytest.approx(33.0)
    assert down["f_pa_high_ghz"] == pytest.approx(24.130)
    assert down["f_pa_low_ghz"] == pytest.approx(24.163)


def test_carrier_step_without_a_carrier_fails():
    with pytest.raises(MeasureError, match="no step"):
        release.carrier_step(0.0, 24.1e9)
    with pytest.raises(MeasureError, match="no step"):
        release.carrier_step(24.1e9, float("nan"))


def test_main_exits_with_the_bench_error():
    def dead():
        raise MeasureError("dead tank: amplitude 0.01 V is under 0.1 V")

    def missing():
        raise release.spice.SimulationError("ngspice is not installed")

    with pytest.raises(SystemExit, match="release: dead tank"):
        release.spice.main("release", dead, MeasureError)
    with pytest.raises(SystemExit, match="release: ngspice is not installed"):
        release.spice.main("release", missing)
    # an error the bench does not name is a fault of the bench and is not swallowed
    with pytest.raises(MeasureError):
        release.spice.main("release", dead)
    assert release.spice.main("release", lambda: None) is None


def test_trim_deck_is_the_en_pa_high_deck():
    assert release.carrier.bench(3, 0.52) == release.carrier.bench(3, 0.52, en_pa="dc {vsupply}")
    assert release.carrier.bench(3, 0.52) != release.carrier.bench(3, 0.52, en_pa="dc 0")


def fake_runs(monkeypatch, low_hz, trimmed_hz=24.16e9):
    """release() on made-up runs; returns the runs it asked for as (name, circuit, step)."""
    monkeypatch.setattr(release.trim, "trim", lambda measure, target, tolerance_hz: (3, 0.52, trimmed_hz))
    runs = []

    def transient(name, circuit, stop, step, **options):
        runs.append((name, circuit, step))
        if name == "release":
            time, buffer, supply = decay()
            return {"time": time, "ibuf": buffer, "idd": -supply}
        time = np.linspace(0, stop, 40001)
        tank = 0.4 * np.sin(2 * np.pi * low_hz * time)
        return {"time": time, "tankp": tank, "tankn": -tank}

    monkeypatch.setattr(release.carrier, "transient", transient)
    return runs


@pytest.mark.parametrize("low_hz, step_mhz", [(24.18e9, -20.0), (24.13e9, 30.0)])
def test_release_steps_from_the_trim_run(monkeypatch, capsys, low_hz, step_mhz):
    runs = fake_runs(monkeypatch, low_hz)
    release.release()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["step_mhz"]) == pytest.approx(step_mhz, abs=0.2)
    assert float(printed["f_pa_high_ghz"]) == pytest.approx(24.16)
    assert float(printed["ibuf_10ns_pct"]) < 2
    # one held run, EN_PA low, at the trim's own step
    assert [name for name, _, _ in runs] == ["release", "carrier_pa_low"]
    assert "ven_pain en_pa_in 0 dc 0\n" in runs[1][1]
    assert runs[1][2] == release.carrier.STEP


def test_release_with_a_dead_low_run_fails(monkeypatch):
    fake_runs(monkeypatch, 24.18e9)
    original = release.carrier.transient

    def dead(name, circuit, stop, step, **options):
        waves = original(name, circuit, stop, step, **options)
        if name == "carrier_pa_low":
            waves["tankp"] = waves["tankn"] = np.zeros_like(waves["time"])
        return waves

    monkeypatch.setattr(release.carrier, "transient", dead)
    with pytest.raises(MeasureError, match="dead tank"):
        release.release()
