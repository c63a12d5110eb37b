"""Known answers for the carrier benches' own arithmetic."""

import math
from pathlib import Path

import numpy as np
import pytest

import carrier
import headroom
import measure
import netlist
import records
import spice

CASES = Path(__file__).resolve().parent / "cases"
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


# whole-circuit benches: supply, pushing and the worst stress

def test_bench_supply_and_band_pins():
    text = carrier.bench(3, 0.6, supply=1.05)
    assert ".param vsupply={vdd*1.05}" in text
    assert "vdds vdds 0 {vsupply}" in text and "vlogic vlogic 0 {vsupply}" in text
    # code 3 sets B1 and B0 only
    assert "vb2in b2_in 0 dc {0*vsupply}" in text
    assert "vb1in b1_in 0 dc {1*vsupply}" in text and "vb0in b0_in 0 dc {1*vsupply}" in text
    assert ".param vsupply={vdd*1}" in carrier.bench(4, 0.6)


def test_pushing_sign_and_scale():
    # 24.237 GHz at 1.14 V and 24.090 GHz at 1.26 V
    assert carrier.pushing(24.237e9, 24.090e9, 1.2) == pytest.approx(-1225.0)
    assert carrier.pushing(24.090e9, 24.237e9, 1.2) == pytest.approx(1225.0)
    with pytest.raises(measure.MeasureError, match="no pushing"):
        carrier.pushing(24.1e9, 24.2e9, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stress_over_runs(order):
    runs = [("pull_0", {"vgs_max_v": (1.2, "xa"), "vds_max_v": (1.6, "xb")}),
            ("pull_90", {"vgs_max_v": (1.4, "xc"), "vds_max_v": (1.5, "xb")})][::order]
    worst = carrier.worst_stress(dict(runs))
    assert worst["vgs_max_v"] == (1.4, "xc", "pull_90")
    assert worst["vds_max_v"] == (1.6, "xb", "pull_0")
    with pytest.raises(measure.MeasureError, match="no runs"):
        carrier.worst_stress({})


@pytest.mark.parametrize("order", [1, -1])
def test_held_stress_leaves_out_the_junctions(order):
    figures = [("vgs_max_v", (1.52, "xpair", "tx")), ("vgd_max_v", (1.31, "xsw", "tx")),
               ("vds_max_v", (1.49, "xpair", "tx")), ("vgb_max_v", (1.58, "xvar", "tune_high")),
               ("vdb_max_v", (2.15, "xm2", "tx")), ("vsb_max_v", (0.9, "xm2", "tx"))][::order]
    assert carrier.held_stress(dict(figures)) == (1.58, "vgb", "xvar", "tune_high")


def test_held_stress_needs_every_held_pair():
    with pytest.raises(measure.MeasureError, match="held terminal pair is missing"):
        carrier.held_stress({"vgs_max_v": (1.2, "xa", "tx"), "vgd_max_v": (1.1, "xa", "tx"), "vds_max_v": (1.0, "xa", "tx")})


# netlists: the MOS of the whole circuit and the control without L_n

TOP = CASES / "top"


def cells(monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / name))
    monkeypatch.setattr(spice, "CELLS", TOP)


def terminals(devices):
    return {device.path: (device.drain, device.gate, device.source, device.bulk) for device in devices}


def test_devices_of_the_schematic(monkeypatch):
    cells(monkeypatch, "cells_schematic.sp")
    found = terminals(carrier.circuit_devices())
    assert found == {
        "xdut.xvco.xmp": ("xdut.tankp", "xdut.tankn", "0", "0"),
        "xdut.xvco.xsp0": ("xdut.xvco.sp0", "b0", "0", "0"),
        "xdut.xvco.xtail": ("xdut.ct", "xdut.vbp", "vdd", "vdd"),
        "xdut.xcore.xbias.xpb": ("xdut.xcore.vbn", "xdut.vbp", "xdut.xcore.xbias.sb", "vdd"),
        "xdut.xcore.xbias.xdb": ("xdut.xcore.vbn", "xdut.xcore.vbn", "0", "0"),
        "xdut.xcore.xbuf.xm2": ("xdut.bufd", "xdut.xcore.vcas", "xdut.xcore.xbuf.mid", "0"),
        "xdut.xcore.xsw.xsw": ("xdut.drain", "xdut.xcore.xsw.gate", "0", "0"),
    }


def test_devices_of_a_flat_extracted_core(monkeypatch):
    cells(monkeypatch, "cells_extracted.sp")
    found = terminals(carrier.circuit_devices())
    assert len(found) == 6
    assert found["xdut.xcore.x0"] == ("xdut.xcore.xbias_vbn", "xdut.xcore.xbias_vbn", "0", "0")
    assert found["xdut.xcore.x1"] == ("xdut.xcore.xbias_vbn", "xdut.vbp", "xdut.xcore.xbias_sb", "vdd")
    assert found["xdut.xcore.x3"] == ("xdut.drain", "xdut.xcore.xsw_gate", "0", "0")


def test_devices_know_their_blocks(monkeypatch):
    cells(monkeypatch, "cells_schematic.sp")
    blocks = {device.path: device.within[-1] for device in carrier.circuit_devices()}
    assert blocks["xdut.xcore.xbias.xdb"] == "bias" and blocks["xdut.xcore.xbuf.xm2"] == "buffer"
    assert blocks["xdut.xvco.xmp"] == "vco"


@pytest.mark.parametrize("text, message", [
    (".subckt top a b\nx1 a b mystery\n.ends", "which no netlist defines"),
    (".subckt top a b\nx1 a b sg13_lv_nmos w=1u\n.ends", "2 terminals, not 4"),
    (".subckt top a b\nx1 a b 0 0 sg13_lv_nmos w=1u", "has no .ends"),
    (".subckt top a b\n.ends\n.subckt top a b\n.ends", "defined twice"),
    ("+ w=1u\n.subckt top a b\n.ends", "nothing to continue"),
    (".subckt top a b c\nx1 a b 0 0 sg13_lv_nmos\n.ends", "gives top 2 nodes for 3 ports"),
    (".subckt top a b\nc1 a b 1f\n.ends", "no MOS under xdut"),
])
def test_bad_netlists(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        subcircuits, _ = netlist.parse(text)
        netlist.mos_devices(subcircuits, netlist.instance("xdut n1 n2 top"))


def test_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.sp"))
    with pytest.raises(spice.SimulationError, match="missing"):
        carrier.circuit_devices()


def test_control_top_drops_only_l_n(monkeypatch):
    cells(monkeypatch, "cells_extracted.sp")
    text, removed = carrier.control_top()
    lines = text.splitlines()
    assert removed == "xln"
    assert lines[0] == ".subckt hak24e_noln vdd vddpa vss iref vtune b2 b1 b0 en_osc en_pa rfout"
    assert not any(line.startswith("xln ") for line in lines)
    assert "xltp ct tankp ind l=222p" in lines
    assert "rdcreturn neut vss 1g" in lines and lines[-1] == ".ends hak24e_noln"


@pytest.mark.parametrize("extra, message", [
    ("XLN2 NEUT 0 ind l=1n", "2 inductors on neut"),
    ("XCORE2 VDD VSS IREF EN_PA VBP TANKP TANKN BUFD SWG NEUT2 DRAIN hak24e_core", "2 instances with a port neut"),
])
def test_control_top_refuses_an_unclear_l_n(tmp_path, monkeypatch, extra, message):
    top = tmp_path / "top"
    top.mkdir()
    (top / "hak24e.sp").write_text((TOP / "hak24e.sp").read_text().replace(".ends hak24e", extra + "\n.ends hak24e"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells_schematic.sp"))
    monkeypatch.setattr(spice, "CELLS", top)
    with pytest.raises(netlist.NetlistError, match=message):
        carrier.control_top()


# bias headroom from the operating point

def test_headroom_takes_bias_buffer_and_tail_only(monkeypatch):
    cells(monkeypatch, "cells_schematic.sp")
    chosen = [device.path for device in headroom.block_devices(carrier.circuit_devices())]
    assert chosen == ["xdut.xvco.xtail", "xdut.xcore.xbias.xpb", "xdut.xcore.xbias.xdb", "xdut.xcore.xbuf.xm2"]


def test_headroom_needs_the_blocks(monkeypatch):
    # a flat extracted core has no bias or buffer subcircuit left
    cells(monkeypatch, "cells_extracted.sp")
    with pytest.raises(netlist.NetlistError, match="no MOS inside a bias or buffer"):
        headroom.block_devices(carrier.circuit_devices())


def test_headroom_refuses_a_transient_operating_point():
    headroom.converged((CASES / "op_converged.log").read_text())
    with pytest.raises(spice.SimulationError, match="did not converge"):
        headroom.converged((CASES / "op_transient.log").read_text())


@pytest.mark.parametrize("values, tied, state, margin, flag", [
    ({"vgs": 0.66, "vth": 0.42, "vds": 0.254, "vdss": 0.238, "ids": 2e-4}, False, "saturation", 0.016, True),
    ({"vgs": 0.66, "vth": 0.42, "vds": 0.238, "vdss": 0.254, "ids": 2e-4}, False, "triode", -0.016, True),
    ({"vgs": 0.56, "vth": 0.42, "vds": 0.564, "vdss": 0.252, "ids": 2e-4}, False, "saturation", 0.312, False),
    ({"vgs": 0.56, "vth": 0.42, "vds": 0.303, "vdss": 0.252, "ids": 2e-4}, False, "saturation", 0.051, False),
    ({"vgs": 0.56, "vth": 0.42, "vds": 0.301, "vdss": 0.252, "ids": 2e-4}, False, "saturation", 0.049, True),
    ({"vgs": 1.198, "vth": 0.42, "vds": 0.041, "vdss": 0.603, "ids": 3e-4}, False, "switch", -0.562, True),
    ({"vgs": 0.0, "vth": 0.42, "vds": 0.0, "vdss": 0.125, "ids": 0.0}, False, "off", -0.125, False),
    ({"vgs": 0.6, "vth": 0.42, "vds": 0.0, "vdss": 0.357, "ids": 0.0}, True, "tied", -0.357, False),
    # a pass switch that carries no current, either sign, keeps no ratio
    ({"vgs": 0.73, "vth": 0.42, "vds": 0.0, "vdss": 0.24, "ids": 2e-12}, False, "pass", -0.24, False),
    ({"vgs": 0.73, "vth": 0.42, "vds": 0.0, "vdss": 0.24, "ids": -2e-12}, False, "pass", -0.24, False),
    # a microamp is a real current, so the same device in triode is flagged
    ({"vgs": 0.73, "vth": 0.42, "vds": 0.01, "vdss": 0.24, "ids": 1e-6}, False, "triode", -0.23, True),
])
def test_headroom_classify(values, tied, state, margin, flag):
    row = headroom.classify(values, 1.2, tied=tied)
    assert row["state"] == state
    assert row["margin"] == pytest.approx(margin, abs=1e-9)
    assert row["flag"] is flag


# records of the sweeps

def test_signoff_rows():
    rows = records.signoff_rows_from(CASES / "signoff_table.md")
    assert rows[0] == ["fundamental power delivered to the 50 ohm port, from transistors", "at least 2", "1.71 dBm",
                       "missed on the schematic"]
    assert rows[1][2] == "3.5636" and records.met(rows[1][3]) and not records.met(rows[0][3])
    assert rows[2][0].startswith("largest \\|Vgd\\| of any MOS") and rows[2][2] == "1.7136 V"
    assert not records.stretch(rows[0][3]) and records.stretch(rows[3][3]) and not records.met(rows[3][3])


def test_crossings_summary_counts_binding_rows():
    rows = records.signoff_rows_from(CASES / "signoff_table.md")
    text = records.crossings_record({"ss_cold_top": (rows, ["tx ss_cold_top: pout_dbm=1.71"])}, {"ss_cold_top": "3"},
                                    "make crossings", "abc")
    assert "| ss_cold_top | 3 | 1 | 2 |" in text
    assert "tx ss_cold_top: pout_dbm=1.71" in text


@pytest.mark.parametrize("code, line", [("0", "| sf | 0 (bank end) | 1 | 3 |"), ("7", "| sf | 7 (bank end) | 1 | 3 |"),
                                        ("not measured", "| sf | not measured | 1 | 3 |"),
                                        ("6", "| sf | 6 | 1 | 2 |")])
def test_crossings_count_a_code_at_the_bank_end(code, line):
    rows = records.signoff_rows_from(CASES / "signoff_table.md")
    assert line in records.crossings_record({"sf": (rows, [])}, {"sf": code}, "make crossings", "abc")


@pytest.mark.parametrize("name, message", [("signoff_table_short.md", "5 cells, not 8"), ("empty.txt", "holds no rows"),
                                           ("absent.md", "no table")])
def test_signoff_rows_refuse_bad_tables(name, message):
    with pytest.raises(records.RecordError, match=message):
        records.signoff_rows_from(CASES / name)


def pull_run(step, shift, code=3, vtune=0.6095):
    figures = {"code": code, "vtune_v": vtune, "step_ps": step, "f50_ghz": 24.155, "floor_mhz": 0.05,
               "shift_mhz": abs(shift), "shift_noln_mhz": 4.4}
    figures.update({f"shift_{degrees}_mhz": shift * (1 - degrees / 400) for degrees in carrier.PULL_LINES})
    return figures


def test_pull_step_change():
    text, difference = records.pull_step_record(pull_run(0.2, 4.54), pull_run(0.1, 4.90), "make pull-step", "abc")
    assert difference == pytest.approx(0.36)
    assert "| shift_mhz | 4.540 | 4.900 | +0.360 |" in text and "0.360 MHz, under the 1 MHz" in text
    _, difference = records.pull_step_record(pull_run(0.2, 4.90), pull_run(0.1, 3.70), "make pull-step", "abc")
    assert difference == pytest.approx(1.2)


def test_pull_step_needs_one_trim():
    with pytest.raises(records.RecordError, match="trimmed differently"):
        records.pull_step_figures(pull_run(0.2, 4.5), pull_run(0.1, 4.5, code=4))


# Start-up figures

def ringing(time, edge, tau=0.3e-9, amplitude=1.2):
    """A tank that grows from the edge with time constant tau and settles at amplitude."""
    grow = np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0.0)
    return amplitude * grow * np.sin(2 * math.pi * F * time)


def test_startup_of_a_live_tank():
    time = np.linspace(0, carrier.START_STOP, 60001)
    figures, dead = carrier.startup_figures(time, ringing(time, carrier.START_EDGE))
    assert not dead
    # 90% of final at tau * ln(10), about 0.69 ns, to within a period
    assert figures["t90_ns"] == pytest.approx(0.3 * math.log(10), abs=0.05)
    assert figures["f_ghz"] == pytest.approx(F / 1e9, rel=1e-3)


def test_dead_tank_reports_a_failing_lower_bound():
    time = np.linspace(0, carrier.START_STOP, 60001)
    figures, dead = carrier.startup_figures(time, 1e-6 * np.sin(2 * math.pi * F * time))
    assert dead
    assert set(figures) == {"t90_ns"}
    assert figures["t90_ns"] == pytest.approx((carrier.START_STOP - carrier.START_EDGE) * 1e9)
    assert figures["t90_ns"] > 5


def test_tank_that_starts_late_is_not_called_dead():
    time = np.linspace(0, carrier.START_STOP, 60001)
    figures, dead = carrier.startup_figures(time, ringing(time, 2.0e-9, tau=0.2e-9))
    assert not dead and figures["t90_ns"] == pytest.approx(1.7 + 0.2 * math.log(10), abs=0.05)


def test_startup_needs_samples_after_the_edge():
    time = np.linspace(0, 0.2e-9, 100)
    with pytest.raises(measure.MeasureError):
        carrier.startup_figures(time, np.zeros_like(time))


def test_tank_that_dies_after_the_edge_reports_the_bound():
    # running before the edge and decaying after it, as with the enable polarity swapped
    time = np.linspace(0, carrier.START_STOP, 60001)
    decay = np.where(time < carrier.START_EDGE, 1.0, np.exp(-(time - carrier.START_EDGE) / 0.2e-9))
    figures, dead = carrier.startup_figures(time, 1.2 * decay * np.sin(2 * math.pi * F * time))
    assert dead and figures["t90_ns"] > 5


# power split of the tx run

def split_waves(neutralization=0.0, trap=8e-3):
    time = np.linspace(0.0, 2e-9, 20001)
    phase = 2 * np.pi * 24e9 * time
    return {
        "time": time,
        "idd": np.full_like(time, -20e-3),
        "ibuf": np.full_like(time, 8e-3),
        "ipa": np.full_like(time, -30e-3),
        "rfout": 0.5 * np.cos(phase),
        "inductors": {"tank_p": np.full_like(time, 4e-3), "tank_n": np.full_like(time, 5e-3),
                      "feed": np.full_like(time, 30e-3), "series": 10e-3 * np.cos(phase),
                      "trap": trap * np.sin(2 * phase), "neut": neutralization * np.cos(phase)},
        "ohms": {"tank_p": 2.9, "tank_n": 2.9, "feed": 1.5, "series": 3.1, "trap": 1.4, "neut": 5.2},
        "nodes": {"xdut.drain": 0.36 + 0.4 * np.cos(phase)},
    }


def test_power_split_of_known_currents():
    split = carrier.power_split(split_waves(), 24e9, 0.5e-9, 1.2, 0.36)
    assert split["pdc_osc_mw"] == pytest.approx(1.2 * 9.0, rel=1e-3)
    assert split["pdc_buf_mw"] == pytest.approx(1.2 * 8.0, rel=1e-3)
    assert split["pdc_bias_mw"] == pytest.approx(1.2 * 3.0, rel=1e-3)
    assert split["loss_feed_mw"] == pytest.approx(1e3 * 30e-3 ** 2 * 1.5, rel=1e-3)
    # a sine's mean square is half its peak squared
    assert split["loss_series_mw"] == pytest.approx(1e3 * 10e-3 ** 2 / 2 * 3.1, rel=1e-2)
    assert split["loss_trap_mw"] == pytest.approx(1e3 * 8e-3 ** 2 / 2 * 1.4, rel=1e-2)
    assert split["loss_supply_mw"] == pytest.approx(1e3 * 30e-3 ** 2 * 0.1, rel=1e-3)
    # 10.8 mW in: 2.5 port, 1.35 feed, 0.155 series, 0.0448 trap, 0.09 supply, 6.66 left to the switch
    port_mw = 1e3 * 0.5 ** 2 / 2 / 50
    assert split["loss_switch_mw"] == pytest.approx(0.36 * 30.0 - port_mw - 1.35 - 0.155 - 0.0448 - 0.09, abs=2e-3)


def test_power_split_takes_the_trap_out_of_the_switch():
    plain = carrier.power_split(split_waves(trap=0.0), 24e9, 0.5e-9, 1.2, 0.36)
    trapped = carrier.power_split(split_waves(trap=20e-3), 24e9, 0.5e-9, 1.2, 0.36)
    assert plain["loss_trap_mw"] == 0
    assert trapped["loss_trap_mw"] == pytest.approx(1e3 * 20e-3 ** 2 / 2 * 1.4, rel=1e-2)
    assert plain["loss_switch_mw"] - trapped["loss_switch_mw"] == pytest.approx(trapped["loss_trap_mw"], rel=1e-6)
    assert plain["loss_series_mw"] == trapped["loss_series_mw"]


def test_power_split_charges_only_the_drain_share_of_the_branch():
    # a branch current in phase with the drain takes power out of the drain node, so the switch's share falls
    plain = carrier.power_split(split_waves(), 24e9, 0.5e-9, 1.2, 0.36)
    fed = carrier.power_split(split_waves(neutralization=-5e-3), 24e9, 0.5e-9, 1.2, 0.36)
    assert fed["neut_from_drain_mw"] == pytest.approx(1e3 * 0.4 * 5e-3 / 2, rel=1e-2)
    assert plain["loss_switch_mw"] - fed["loss_switch_mw"] == pytest.approx(fed["neut_from_drain_mw"], rel=1e-3)
    assert fed["loss_neut_mw"] == pytest.approx(1e3 * 5e-3 ** 2 / 2 * 5.2, rel=1e-2)


def test_power_split_refuses_a_negative_block():
    waves = split_waves()
    waves["idd"] = np.full_like(waves["time"], -10e-3)
    with pytest.raises(measure.MeasureError, match="not positive"):
        carrier.power_split(waves, 24e9, 0.5e-9, 1.2, 0.36)


def test_harmonics_of_the_port():
    waves = split_waves()
    phase = 2 * np.pi * 24e9 * waves["time"]
    waves["rfout"] = 0.5 * np.cos(phase) + 0.005 * np.cos(2 * phase) + 0.05 * np.sin(3 * phase)
    found = carrier.harmonics_dbc(waves, 24e9, 0.5e-9)
    assert found["h2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert found["h3_dbc"] == pytest.approx(-20.0, abs=0.1)


# mismatch samples

@pytest.mark.parametrize("value, seed", [("", None), ("  ", None), ("10001", 10001), ("3", 3)])
def test_mismatch_seed(monkeypatch, value, seed):
    monkeypatch.setenv("SIGNOFF_SEED", value)
    assert spice.mismatch_seed() == seed


@pytest.mark.parametrize("value, message", [(None, "not set"), ("1.5", "whole number"), ("seed", "whole number"),
                                            ("0", "no sample"), ("-2", "no sample")])
def test_mismatch_seed_refuses_a_bad_seed(monkeypatch, value, message):
    if value is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", value)
    with pytest.raises(spice.SimulationError, match=message):
        spice.mismatch_seed()


def fake_tx(monkeypatch, seed):
    """tx with the trim and its runs replaced, and the names of the runs it asked for."""
    runs = []
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(carrier.trim, "trim", lambda *args, **options: (3, 0.52, F))
    monkeypatch.setattr(carrier, "tx_figures", lambda code, vtune: runs.append(("tx", code, vtune)))

    def frequency(code, vtune, name, **options):
        runs.append((name, code, vtune))
        return F * (1 + 0.01 * (options["supply"] - 1)), None

    monkeypatch.setattr(carrier, "frequency", frequency)
    carrier.tx()
    return runs


def test_tx_pushes_at_a_corner(monkeypatch, capsys):
    assert fake_tx(monkeypatch, "") == [("tx", 3, 0.52), ("push_low", 3, 0.52), ("push_high", 3, 0.52)]
    printed = capsys.readouterr().out
    assert "f_vdd_low_ghz = 24.1379" in printed and "f_vdd_high_ghz = 24.1621" in printed
    assert "push_mhz_v = 201.25" in printed


def test_tx_leaves_pushing_out_at_a_sample(monkeypatch, capsys):
    assert fake_tx(monkeypatch, "10003") == [("tx", 3, 0.52)]
    assert "push_mhz_v" not in capsys.readouterr().out


def test_tx_refuses_a_garbled_seed_before_any_run(monkeypatch):
    with pytest.raises(spice.SimulationError, match="whole number"):
        fake_tx(monkeypatch, "ten")
