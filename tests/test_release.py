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
