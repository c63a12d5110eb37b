"""Known answers for the carrier benches' own arithmetic."""

import math

import numpy as np
import pytest

import carrier
import measure
import spice

F = 24.15e9


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDPA", "0.36")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def waves(ipa=-10e-3):
    time = np.linspace(0, 2e-9, 20001)
    phase = 2 * math.pi * F * time
    return {
        "time": time,
        "rfout": 0.5 * np.sin(phase),
        "drain": 0.36 + 0.9 * np.sin(phase),
        "swg": 0.5 - 0.4 * np.sin(phase),
        "bufd": 1.2 + 0.7 * np.sin(phase),
        "ibuf": np.full_like(time, 11e-3),
        "idd": np.full_like(time, -20e-3),
        "ipa": np.full_like(time, ipa),
    }


def test_operating_figures_known_answer(corner):
    figures = carrier.operating_figures(waves(), F, 0.5e-9)
    pout_w = 0.5 ** 2 / 2 / 50
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(pout_w / 1e-3), abs=0.02)
    assert figures["eff_pct"] == pytest.approx(100 * pout_w / 3.6e-3, rel=0.01)
    assert figures["pdc_mw"] == pytest.approx(24.0 + 3.6, rel=1e-6)
    assert figures["vd_peak_v"] == pytest.approx(1.26, abs=1e-3)
    assert figures["vgd_peak_v"] == pytest.approx(1.3 + 0.14, abs=1e-3)
    assert figures["gate_swing_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["vbuf_peak_v"] == pytest.approx(1.9, abs=1e-3)
    assert figures["ibuf_ma"] == pytest.approx(11.0)


def test_gate_drain_peak_either_sign(corner):
    # the worst |Vgd| is found whether the drain or the gate is the higher node there
    above, below = waves(), waves()
    phase = 2 * math.pi * F * above["time"]
    above["swg"] = above["drain"] - (0.45 + 0.75 * np.sin(phase))
    below["swg"] = below["drain"] - (-0.45 + 0.75 * np.sin(phase))
    assert carrier.operating_figures(above, F, 0.5e-9)["vgd_peak_v"] == pytest.approx(1.2, abs=1e-3)
    assert carrier.operating_figures(below, F, 0.5e-9)["vgd_peak_v"] == pytest.approx(1.2, abs=1e-3)


def test_supply_current_sign(corner):
    with pytest.raises(measure.MeasureError, match="not positive"):
        carrier.operating_figures(waves(ipa=+10e-3), F, 0.5e-9)


def test_missing_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_VDD"):
        carrier.operating_figures(waves(), F, 0.5e-9)


def test_kick_is_seeded_and_sized(corner):
    first, second = carrier.kick(0.5e-9), carrier.kick(0.5e-9)
    assert first == second
    numbers = [float(word) for word in first.replace("pwl(", " ").replace(")", " ").replace("+", " ").split()[3:]]
    currents = np.array(numbers[1::2])
    resistance = 2 * 10 * 2 * math.pi * F * carrier.tank_inductance()
    expected = math.sqrt(4 * carrier.BOLTZMANN * 300.15 / resistance / 4e-12)
    assert len(currents) == 251
    assert np.std(currents) == pytest.approx(expected, rel=0.15)


def test_pull_lines():
    assert carrier.line(0, 100) == "rl rfout 0 100"
    delay = float(carrier.line(90, 100).split("td=")[1].split()[0])
    assert delay == pytest.approx(1 / (4 * F), rel=1e-4)
    assert float(carrier.line(45, 100).split("td=")[1].split()[0]) == pytest.approx(delay / 2, rel=1e-4)
