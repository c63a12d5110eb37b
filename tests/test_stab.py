import math
from pathlib import Path

import numpy as np
import pytest

import stab

CASES = Path(__file__).resolve().parent / "cases"
BAND = np.linspace(1e9, 40e9, 781)


def two_port(s11, s21, s12, s22, frequency=BAND):
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def round_trip(tmp_path, s, frequency=BAND):
    path = tmp_path / "net.s2p"
    stab.write_touchstone(path, frequency, s)
    return stab.read_touchstone(path)


def test_attenuator(tmp_path):
    network = round_trip(tmp_path, two_port(0, 0.5, 0.5, 0))

    # K = (1 + |S21 S12|^2) / (2 |S21 S12|) = 1.0625 / 0.5
    assert stab.k_min(network) == pytest.approx(2.125, abs=0.01)
    assert stab.s_db(network, 2, 1) == pytest.approx(-6.0206, abs=0.01)
    assert stab.s_db(network, 1, 2) == pytest.approx(-6.0206, abs=0.01)


@pytest.mark.parametrize("dip", [0, len(BAND) - 1])
def test_dip_at_either_end(tmp_path, dip):
    through = np.full(len(BAND), 0.5)
    through[dip] = 0.8
    network = round_trip(tmp_path, two_port(0, through, through, 0))

    # 0.8 both ways gives K = 1.4096 / 1.28
    assert stab.k_min(network) == pytest.approx(1.1013, abs=0.001)


def test_dip_outside_band_is_ignored(tmp_path):
    frequency = np.concatenate(([0.5e9], BAND, [45e9]))
    through = np.full(len(frequency), 0.5)
    through[[0, -1]] = 0.8
    network = round_trip(tmp_path, two_port(0, through, through, 0, frequency), frequency)

    assert stab.k_min(network) == pytest.approx(2.125, abs=0.001)


def test_short_sweep_or_uncoupled_ports_raise(tmp_path):
    with pytest.raises(stab.StabilityError, match="short of"):
        stab.k_min(round_trip(tmp_path, two_port(0, 0.5, 0.5, 0, BAND[:-1]), BAND[:-1]))
    with pytest.raises(stab.StabilityError, match="not finite"):
        stab.k_min(round_trip(tmp_path, two_port(0, 0.5, 0, 0)))


def test_swapped_ports(tmp_path):
    s = two_port(0.2, 0.5, 0.1, 0.3)
    forward = round_trip(tmp_path, s)
    backward = round_trip(tmp_path, s[:, ::-1, ::-1])

    assert stab.s_db(forward, 2, 1) == pytest.approx(-6.0206, abs=0.01)
    assert stab.s_db(forward, 1, 2) == pytest.approx(-20.0, abs=0.01)
    assert stab.s_db(forward, 1, 1) == pytest.approx(-13.979, abs=0.01)
    assert stab.s_db(backward, 2, 1) == pytest.approx(-20.0, abs=0.01)
    assert stab.s_db(backward, 1, 2) == pytest.approx(-6.0206, abs=0.01)
    assert stab.s_db(backward, 1, 1) == pytest.approx(-10.458, abs=0.01)


def test_carrier_must_be_a_point(tmp_path):
    frequency = np.linspace(1e9, 40e9, 157)
    network = round_trip(tmp_path, two_port(0, 0.5, 0.5, 0, frequency), frequency)

    with pytest.raises(stab.StabilityError, match="no point at"):
        stab.s_db(network, 2, 1)


def test_ngspice_sweep(tmp_path):
    frequency, s = stab.read_sweep(CASES / "stab_sweep.sdata")
    network = round_trip(tmp_path, s, frequency)

    # s_2_1 = -1.164 + 0.807j and s_1_2 = 0.0027 - 0.0942j at 24.15 GHz
    assert list(frequency) == [24.15e9, 35.6e9]
    assert stab.s_db(network, 2, 1) == pytest.approx(3.0226, abs=0.01)
    assert stab.s_db(network, 1, 2) == pytest.approx(-20.512, abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("absent.s2p", "is missing"),
    ("stab_garbled.s2p", "not a readable Touchstone file"),
])
def test_bad_touchstone(name, message):
    with pytest.raises(stab.StabilityError, match=message):
        stab.read_touchstone(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("absent.sdata", "is missing"),
    ("stab_garbled.sdata", "four complex S values"),
])
def test_bad_sweep(name, message):
    with pytest.raises(stab.StabilityError, match=message):
        stab.read_sweep(CASES / name)


def test_inductor_values():
    top = CASES / "stab_top.sp"

    assert stab.inductor("XLBUF", "VDD", "BUFD", top) == "190p"
    assert stab.inductor("XLN", "SWG", "NEUT", top) == "0.45n"
    with pytest.raises(stab.StabilityError, match="no single line"):
        stab.inductor("XLN", "SWG", "DRAIN", top)


def test_wire_loads():
    top = CASES / "stab_top.sp"

    assert stab.wire_loads(("BUFD",), top) == ["CWBUFD bufd 0 8f"]
    # two capacitors on one net, or one to another net than VSS, are no single wire load
    with pytest.raises(stab.StabilityError, match="2 wire capacitors from SWG"):
        stab.wire_loads(("SWG",), top)
    with pytest.raises(stab.StabilityError, match="0 wire capacitors from NEUT"):
        stab.wire_loads(("BUFD", "NEUT"), top)


def test_every_wired_net_of_the_top_level_has_its_load():
    assert len(stab.wire_loads()) == len(stab.WIRED_NETS)


# Load that match presents to the drain, through ngspice with a stand-in network

@pytest.mark.parametrize("element, resistance, inductance_ph", [
    ("L1 drain vss 100p", 20.0, 100.0),
    ("C1 drain vss 100f", 20.0, -1e12 / ((2 * math.pi * 24.15e9) ** 2 * 100e-15)),
])
def test_drain_load_known_network(tmp_path, monkeypatch, element, resistance, inductance_ph):
    header = tmp_path / "header.spice"
    header.write_text(".param vddpa=0.36\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt match VDDPA VSS DRAIN RFOUT\nR1 drain vss {resistance}\n{element}\nR2 rfout vss 1e9\n.ends match\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    found = stab.drain_load()
    # the stand-in keeps RFOUT apart from the drain, so the drain sees R and the element alone
    assert found["match_r_ohm"] == pytest.approx(resistance, rel=1e-3)
    assert found["match_l_ph"] == pytest.approx(inductance_ph, rel=1e-3)


# S12 null of the output stage

def notch(frequency, center, depth, width=2e9):
    """|S12| with a parabolic |S12|^2 of floor depth^2 at center, 0.3 far from it."""
    return np.sqrt(np.minimum(depth ** 2 + ((frequency - center) / width * 0.1) ** 2, 0.09))


def test_null_between_points(tmp_path):
    # 24.17 GHz lies between sweep points 50 MHz apart
    network = round_trip(tmp_path, two_port(0, 0.5, notch(BAND, 24.17e9, 0.01), 0))
    assert stab.s12_null(network) == pytest.approx(24.17e9, abs=1e6)


@pytest.mark.parametrize("deep, shallow", [(18.3e9, 30.6e9), (30.6e9, 18.3e9)])
def test_deepest_of_two_nulls(tmp_path, deep, shallow):
    s12 = np.minimum(notch(BAND, deep, 0.001), notch(BAND, shallow, 0.02))
    network = round_trip(tmp_path, two_port(0, 0.5, s12, 0))
    assert stab.s12_null(network) == pytest.approx(deep, abs=1e6)


def test_null_ignores_s21(tmp_path):
    network = round_trip(tmp_path, two_port(0, notch(BAND, 20e9, 0.001), notch(BAND, 28e9, 0.01), 0))
    assert stab.s12_null(network) == pytest.approx(28e9, abs=1e6)


@pytest.mark.parametrize("s12", [np.linspace(0.01, 0.3, len(BAND)), np.linspace(0.3, 0.01, len(BAND))])
def test_no_null_inside_the_band(tmp_path, s12):
    # a falling or rising |S12| has its least value at a band edge, which is no null
    network = round_trip(tmp_path, two_port(0, 0.5, s12, 0))
    with pytest.raises(stab.StabilityError, match="no minimum"):
        stab.s12_null(network)


def test_null_needs_the_band(tmp_path):
    frequency = np.array([0.5e9, 45e9])
    network = round_trip(tmp_path, two_port(0, 0.5, 0.1, 0, frequency), frequency)
    with pytest.raises(stab.StabilityError, match="too few"):
        stab.s12_null(network)


def test_notch_wins_over_a_ripple_on_the_low_skirt(tmp_path):
    # the shape of the output stage at tt: |S12| rises from -46 dB at 1 GHz with a 1 dB ripple
    # near 8 GHz, peaks near -15 dB and has a notch to -24 dB at 28.75 GHz
    skirt = 10 ** ((-46 + 30 * np.log10(BAND / 1e9) / np.log10(20)) / 20)
    ripple = 1 - 0.12 * np.exp(-(((BAND - 8.2e9) / 0.6e9) ** 2))
    s12 = np.minimum(skirt * ripple, notch(BAND, 28.75e9, 0.1, width=8e9) * 0.6)
    network = round_trip(tmp_path, two_port(0, 0.5, s12, 0))
    level = 20 * np.log10(s12)
    assert level[np.argmin(np.abs(BAND - 8.2e9))] < level[np.argmin(np.abs(BAND - 28.75e9))]
    assert stab.s12_null(network) == pytest.approx(28.75e9, abs=50e6)


def test_null_near_the_carrier_only(tmp_path):
    # a deeper dip of the match near 14 GHz stays outside the band searched
    s12 = np.minimum(notch(BAND, 14.4e9, 0.001), notch(BAND, 24.4e9, 0.03))
    network = round_trip(tmp_path, two_port(0, 0.5, s12, 0))
    assert stab.s12_null(network) == pytest.approx(14.4e9, abs=1e6)
    assert stab.s12_null(network, *stab.NULL_BAND) == pytest.approx(24.4e9, abs=1e6)


# Edwards-Sinsky mu

def test_mu_of_a_stable_two_port(tmp_path):
    # Delta = -0.2, load mu = 0.75 / (0.1 + 0.2), source mu = 1 / (0.5 + 0.2)
    s = two_port(0.5, 2.0, 0.1, 0)
    load, source = stab.edwards_sinsky(s)
    assert load == pytest.approx(np.full(len(BAND), 2.5), rel=1e-9)
    assert source == pytest.approx(np.full(len(BAND), 1 / 0.7), rel=1e-9)
    assert stab.k_min(round_trip(tmp_path, s)) == pytest.approx(1.975, rel=1e-6)


def test_mu_with_the_ports_swapped(tmp_path):
    s = two_port(0.5, 2.0, 0.1, 0)[:, ::-1, ::-1]
    load, source = stab.edwards_sinsky(s)
    assert load == pytest.approx(np.full(len(BAND), 1 / 0.7), rel=1e-9)
    assert source == pytest.approx(np.full(len(BAND), 2.5), rel=1e-9)

    # the lower of the two wins in either order
    for network in (round_trip(tmp_path, s), round_trip(tmp_path, s[:, ::-1, ::-1])):
        assert stab.mu_least(network)[0] == pytest.approx(1 / 0.7, rel=1e-6)


def test_mu_with_complex_reflections():
    # Delta = -0.1 + 0.25j, and S22 - Delta conj(S11) = 0.375 - 0.05j, so the conjugate counts
    load, source = stab.edwards_sinsky(two_port(0.5j, 1.0, 0.1, 0.5))
    expected = 0.75 / (math.sqrt(0.375 ** 2 + 0.05 ** 2) + 0.1)
    assert load[0] == pytest.approx(expected, rel=1e-9)
    assert source[0] == pytest.approx(expected, rel=1e-9)


def test_potentially_unstable_although_k_is_above_one(tmp_path):
    # |Delta| = 2.25, so K = 6.0625 / 4.5 passes alone while mu = 1 / 2.25 does not
    network = round_trip(tmp_path, two_port(0, 1.5, 1.5, 0))
    assert stab.k_min(network) == pytest.approx(1.3472, abs=1e-4)
    assert stab.mu_least(network)[0] == pytest.approx(0.4444, abs=1e-4)


def test_negative_resistance_at_the_input():
    # |S11| above 1 makes load mu negative: Delta = 0.355, load mu = -0.44 / (0.126 + 0.005)
    load, source = stab.edwards_sinsky(two_port(1.2, 0.5, 0.01, 0.3))
    assert load[0] == pytest.approx(-0.44 / 0.131, rel=1e-6)
    assert source[0] == pytest.approx(0.91 / 1.0985, rel=1e-6)


@pytest.mark.parametrize("dip", [0, 300, len(BAND) - 1])
def test_least_mu_and_k_with_their_frequency(tmp_path, dip):
    through = np.full(len(BAND), 0.5)
    through[dip] = 0.8
    network = round_trip(tmp_path, two_port(0, through, through, 0))

    # mu = 1 / |S12 S21|, 4 away from the dip and 1 / 0.64 at it
    mu, mu_hz = stab.mu_least(network)
    assert mu == pytest.approx(1.5625, rel=1e-6)
    assert mu_hz == pytest.approx(BAND[dip], abs=1.0)
    k, k_hz = stab.k_least(network)
    assert k == pytest.approx(1.1013, abs=0.001)
    assert k_hz == pytest.approx(BAND[dip], abs=1.0)


def test_mu_outside_the_band_is_ignored(tmp_path):
    frequency = np.concatenate(([0.5e9], BAND, [45e9]))
    through = np.full(len(frequency), 0.5)
    through[[0, -1]] = 0.8
    network = round_trip(tmp_path, two_port(0, through, through, 0, frequency), frequency)
    assert stab.mu_least(network)[0] == pytest.approx(4.0, rel=1e-6)


def test_mu_refuses_bad_input(tmp_path):
    with pytest.raises(stab.StabilityError, match="short of"):
        stab.mu_least(round_trip(tmp_path, two_port(0, 0.5, 0.5, 0, BAND[:-1]), BAND[:-1]))
    # no reverse path and a matched output: load mu = 0.75 / 0 stands aside for source mu = 1 / 0.5,
    # but a lossless input makes load mu 0 / 0
    assert stab.mu_least(round_trip(tmp_path, two_port(0.5, 0.5, 0, 0)))[0] == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(stab.StabilityError, match="not finite"):
        stab.mu_least(round_trip(tmp_path, two_port(1.0, 0.5, 0, 0)))
    with pytest.raises(stab.StabilityError, match="not finite"):
        stab.edwards_sinsky(two_port(0.5, np.nan, 0.1, 0))
    with pytest.raises(stab.StabilityError, match="2x2"):
        stab.edwards_sinsky(np.zeros((len(BAND), 2, 3)))
