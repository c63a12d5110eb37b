"""Known answers for the rfmode comparison: the netlist edit, the listing check and the held figures."""

import math
from pathlib import Path

import numpy as np
import pytest

import measure
import netlist
import rfmode
import spice

CASES = Path(__file__).resolve().parent / "cases"
F = 24.15e9


def cells():
    return (CASES / "rfmode_cells.sp").read_text()


def changed(before, after):
    return [line for old, line in zip(before.splitlines(), after.splitlines()) if old != line]


def test_rfmode_on_exactly_the_six_devices():
    text, selected = rfmode.with_rfmode(cells())
    assert changed(cells(), text) == [
        "X6 src TANKN TANKP VSS sg13_lv_nmos w=14u l=0.13u ng=7 pre_layout=0 rfmode=1",
        "+ ng=7 pre_layout=0 rfmode=1",
        "X0 VSS xbuf_ing xbuf_mid VSS sg13_lv_nmos w=240u l=0.13u ng=120 pre_layout=0 rfmode=1",
        "X1 BUFD vcas xbuf_mid VSS sg13_lv_nmos w=399.6u l=0.13u ng=120 pre_layout=0 rfmode=1",
        "X3 VSS xbuf_ingd VSS VSS sg13_lv_nmos w=240u l=0.13u ng=120 pre_layout=0 rfmode=1",
        "X14 DRAIN xsw_gate VSS VSS sg13_lv_nmos w=400u l=0.13u ng=80 pre_layout=0 rfmode=1",
    ]
    assert selected == {
        "XMP": ("vco", "x6", 7, "sg13_lv_nmos"),
        "XMN": ("vco", "x30", 7, "sg13_lv_nmos"),
        "XM1": ("hak24e_core", "x0", 120, "sg13_lv_nmos"),
        "XM2": ("hak24e_core", "x1", 120, "sg13_lv_nmos"),
        "XM1D": ("hak24e_core", "x3", 120, "sg13_lv_nmos"),
        "XSW": ("hak24e_core", "x14", 80, "sg13_lv_nmos"),
    }


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X14 DRAIN xsw_gate", "X14 DRAIN xsw_g"), "XSW: 0 sg13_lv_nmos"),
    (lambda text: text.replace("X206 vcas IREF", "X206 BUFD vcas xbuf_mid VSS sg13_lv_nmos w=1u\n*"), "XM2: 2 sg13_lv_nmos"),
    (lambda text: text.replace("ng=80 pre_layout=0", "ng=80 rfmode=0"), "XSW .* already sets rfmode"),
    (lambda text: text.replace("ng=80", "ng=eighty"), "has ng=eighty"),
    (lambda text: "+ ng=2\n" + text, "nothing to continue"),
])
def test_bad_netlists_fail(edit, message):
    with pytest.raises((rfmode.RfmodeError, netlist.NetlistError), match=message):
        rfmode.with_rfmode(edit(cells()))


def test_device_paths_in_the_circuit(monkeypatch):
    monkeypatch.setattr(spice, "CELLS", CASES / "top")
    text, selected = rfmode.with_rfmode(cells())
    assert rfmode.device_paths(text, selected) == {
        "XMP": "xdut.xvco.x6", "XMN": "xdut.xvco.x30", "XM1": "xdut.xcore.x0",
        "XM2": "xdut.xcore.x1", "XM1D": "xdut.xcore.x3", "XSW": "xdut.xcore.x14",
    }


def test_listed_cards():
    cards = rfmode.listed_cards((CASES / "rfmode_listing.log").read_text())
    assert cards == {"xdrive_b2.xp1": False, "xdut.xvco.x6": True, "xdut.xvco.x11": False, "xdut.xcore.x14": True}


@pytest.mark.parametrize("text, message", [
    ("   303 : n.xdut.xvco.x6.nsg13_lv_nmos a b c 0 xdut.xvco.x6:sg13g2_lv_nmos_psWarning: w=1", "the model"),
    ("  1884 : vdds vdds 0 1.2\n", "no kit MOS"),
    ("", "no kit MOS"),
])
def test_garbled_listing_fails(text, message):
    with pytest.raises(rfmode.RfmodeError, match=message):
        rfmode.listed_cards(text)


CARDS = {"xdut.xvco.x6": True, "xdut.xvco.x11": False, "xdut.xcore.x14": True}


def test_cards_on_exactly_the_expected_devices():
    rfmode.check_cards(CARDS, {"xdut.xvco.x6", "xdut.xcore.x14"})
    rfmode.check_cards({path: False for path in CARDS}, set())


@pytest.mark.parametrize("expected, message", [
    ({"xdut.xvco.x6"}, "wrong devices: xdut.xcore.x14"),
    ({"xdut.xvco.x6", "xdut.xcore.x14", "xdut.xvco.x11"}, "wrong devices: xdut.xvco.x11"),
    ({"xdut.xvco.x6", "xdut.xcore.x14", "xdut.xvco.x30"}, "lacks xdut.xvco.x30"),
    (set(), "wrong devices: xdut.xcore.x14, xdut.xvco.x6"),
])
def test_cards_on_other_devices_fail(expected, message):
    with pytest.raises(rfmode.RfmodeError, match=message):
        rfmode.check_cards(CARDS, expected)


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDPA", "0.36")


def held(tank, start=0.5e-9, stop=2.5e-9, hertz=F):
    time = np.linspace(0, stop, 50001)
    phase = 2 * math.pi * hertz * time
    envelope = tank(time)
    return {
        "time": time,
        "tankp": 0.9 + envelope * np.sin(phase) / 2,
        "tankn": 0.9 - envelope * np.sin(phase) / 2,
        "rfout": 0.5 * np.sin(phase),
        "swg": 0.5 - 0.3 * np.sin(phase),
        "drain": 0.36 + 0.9 * np.sin(phase),
        "bufd": 1.2 + 0.7 * np.sin(phase),
        "ibuf": np.full_like(time, 11e-3),
        "idd": np.full_like(time, -20e-3),
        "ipa": np.full_like(time, -10e-3),
    }, start, stop


def test_held_figures_known_answer(corner):
    waves, start, stop = held(lambda time: np.full_like(time, 1.2), hertz=24.0e9)
    figures = rfmode.held_figures(waves, start, stop)
    assert figures["f_ghz"] == pytest.approx(24.0, abs=0.002)
    assert figures["tank_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(0.5 ** 2 / 100 / 1e-3), abs=0.02)
    assert figures["gate_swing_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["drift_pct"] == pytest.approx(0, abs=0.1)


def test_drift_sign_follows_the_envelope(corner):
    growing = rfmode.held_figures(*held(lambda time: 0.4 + 0.2 * time / 2.5e-9))
    dying = rfmode.held_figures(*held(lambda time: 0.6 - 0.2 * time / 2.5e-9))
    # each half reads the envelope where it is largest: 0.52 then 0.6 V, and 0.56 then 0.48 V
    assert growing["drift_pct"] == pytest.approx(100 * (0.6 - 0.52) / 0.52, abs=1)
    assert dying["drift_pct"] == pytest.approx(100 * (0.48 - 0.56) / 0.56, abs=1)


def test_dead_tank_gives_its_amplitude_alone(corner):
    figures = rfmode.held_figures(*held(lambda time: np.full_like(time, 0.05)))
    assert figures == {"tank_v": pytest.approx(0.05, abs=1e-3)}


def test_window_past_the_run_fails(corner):
    waves, _, _ = held(lambda time: np.full_like(time, 1.0))
    with pytest.raises(measure.MeasureError, match="no samples"):
        rfmode.held_figures(waves, 3e-9, 4e-9)


def test_held_point_arguments():
    assert rfmode.arguments([]) == (None, None)
    assert rfmode.arguments(["--code", "0", "--vtune", "0"]) == (0, 0.0)
    assert rfmode.arguments(["--vtune", "1.2", "--code", "7"]) == (7, 1.2)


@pytest.mark.parametrize("argv", [["--code", "0"], ["--vtune", "0.5"], ["--code", "8", "--vtune", "0"],
                                  ["--code", "0", "--vtune", "1.3"], ["--code", "0", "--vtune", "-0.1"]])
def test_bad_held_point_fails(argv):
    with pytest.raises(SystemExit):
        rfmode.arguments(argv)
