"""Known answers for the model bench: circuit variants, parameter extraction, the model, the comparison."""

import math
from pathlib import Path

import numpy as np
import pytest

import model
import netlist
import spice

CASES = Path(__file__).resolve().parent / "cases"


def subcircuits():
    found, _ = netlist.parse((CASES / "model_top.sp").read_text())
    return found


def lines(text):
    return text.strip().splitlines()


# circuit variants

def test_oscillator_variant_holds_the_drain_at_the_supply():
    text = model.variant(subcircuits(), "hak24e", "osc_only", ("match",), join={"match": ("drain", "vddpa")})
    body = lines(text)
    assert body[0] == ".subckt osc_only vdd vddpa vss iref vtune b2 b1 b0 en_osc en_pa rfout"
    assert body[-1] == ".ends osc_only"
    assert "xcore vdd vss iref en_pa vbp tankp tankn bufd swg neut vddpa core" in body
    assert not any(line.startswith("xmatch") for line in body)
    assert sum(line.startswith("xl") for line in body) == 4


def test_output_variant_drops_the_tank_inductors():
    body = lines(model.variant(subcircuits(), "hak24e", "out_only", ("vco",)))
    names = [line.split()[0] for line in body[1:-1]]
    assert names == ["xcore", "xlbuf", "xln", "xmatch"]


def test_variant_of_a_missing_block_fails():
    with pytest.raises(netlist.NetlistError, match="no instance of pll"):
        model.variant(subcircuits(), "hak24e", "broken", ("pll",))
    with pytest.raises(netlist.NetlistError, match="no port"):
        model.variant(subcircuits(), "hak24e", "broken", ("match",), join={"match": ("gate", "vddpa")})


def test_match_line_maps_ports_by_name():
    nodes = {"vddpa": "a", "vss": "0", "drain": "d", "rfout": "p"}
    assert model.match_line(subcircuits(), nodes) == "xmatch a 0 d p match"
    with pytest.raises(netlist.NetlistError):
        model.match_line(subcircuits(), {"vddpa": "a", "vss": "0", "drain": "d"})


# tank

def frequency(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def test_tank_parameters_known_answer():
    inductance, fixed, band, code = 384e-12, 95e-15, 3.5e-15, 2
    varactor = [0, 1.5e-15, 4e-15, 6e-15, 7e-15]
    table = [frequency(inductance, fixed + code * band + each) for each in varactor]
    other = frequency(inductance, fixed + 3 * band + varactor[2])
    found = model.tank_parameters(table, code, 3, other, inductance)
    assert found["C_FIXED_F"] == pytest.approx(fixed, rel=1e-9)
    assert found["C_BAND_F"] == pytest.approx(band, rel=1e-9)
    for index, each in enumerate(varactor):
        assert found[f"C_VAR_{index}_F"] == pytest.approx(each, abs=1e-21)

    # the neighbour below the trim code gives the same answer
    lower = frequency(inductance, fixed + 1 * band + varactor[2])
    assert model.tank_parameters(table, code, 1, lower, inductance)["C_BAND_F"] == pytest.approx(band, rel=1e-9)


def test_tank_parameters_reject_bad_input():
    table = [24.5e9, 24.4e9, 24.2e9, 24.0e9, 23.9e9]
    with pytest.raises(model.ModelError, match="tuning points"):
        model.tank_parameters(table[:4], 2, 3, 23.8e9, 384e-12)
    with pytest.raises(model.ModelError, match="two different codes"):
        model.tank_parameters(table, 2, 2, 23.8e9, 384e-12)
    # a higher code with a higher frequency means a negative band step
    with pytest.raises(model.ModelError, match="not positive"):
        model.tank_parameters(table, 2, 3, 24.6e9, 384e-12)
    with pytest.raises(model.ModelError):
        model.tank_parameters([0.0] + table[1:], 2, 3, 23.8e9, 384e-12)


# output stage

def test_network_known_answer():
    # 20 ohm at the drain with 1 A in takes 10 W; 20 V peak at 50 ohm delivers 4 W
    load, efficiency = model.network(complex(20, 0), 20.0)
    assert load == pytest.approx(20.0)
    assert efficiency == pytest.approx(0.4)
    # 10 + j10 ohm is 20 ohm in parallel with j20 ohm
    load, _ = model.network(complex(10, 10), 10.0)
    assert load == pytest.approx(20.0)


def test_network_rejects_a_lossless_or_gaining_match():
    with pytest.raises(model.ModelError):
        model.network(complex(0, 10), 1.0)
    with pytest.raises(model.ModelError):
        model.network(complex(20, 0), 40.0)


def test_on_resistance_known_answer():
    switch, feed = model.on_resistance(0.2, 0.36, 0.08)
    assert switch == pytest.approx(2.5)
    assert feed == pytest.approx(2.0)


def test_on_resistance_of_a_switch_that_is_off_fails():
    with pytest.raises(model.ModelError, match="not on"):
        model.on_resistance(0.36, 0.36, 0.0)
    with pytest.raises(model.ModelError):
        model.on_resistance(0.4, 0.36, 0.01)


def drive(vddpa, load, feed, on, net_eff, k_dc, k_ron):
    drain = vddpa / (1 + feed / (k_dc * load))
    current = drain / (k_dc * load)
    return vddpa * current, drain * current / (1 + k_ron * on / load) * net_eff


def test_output_parameters_known_answer():
    supply, port = drive(0.36, 20, 2.73, 5, 0.75, 1.5, 2.0)
    found = model.output_parameters(0.36, 20, 2.73, 5, 0.75, supply, port)
    assert found["K_DC"] == pytest.approx(1.5, rel=1e-9)
    assert found["K_RON"] == pytest.approx(2.0, rel=1e-9)
    assert found["R_LOAD_OHM"] == 20


def test_output_parameters_without_a_drive_run_take_the_ideal_constants():
    found = model.output_parameters(0.36, 20, 1.5, 2, 0.75)
    assert found["K_DC"] == 1.365
    assert found["K_RON"] == 2.3


def test_output_parameters_reject_a_drive_run_that_is_too_good_or_half_there():
    supply, port = drive(0.36, 20, 2.73, 5, 0.75, 1.5, 2.0)
    with pytest.raises(model.ModelError, match="between 0 and 1"):
        model.output_parameters(0.36, 20, 2.73, 5, 0.75, supply, 2 * port / 0.5)
    with pytest.raises(model.ModelError):
        model.output_parameters(0.36, 20, 2.73, 5, 0.75, supply, None)
    with pytest.raises(model.ModelError):
        model.output_parameters(0.36, -20, 2.73, 5, 0.75)


# start-up

def test_start_level_known_answer():
    hertz = 24e9
    time = np.arange(0, 6e-9, 1 / hertz / 64)
    amplitude = 1 / np.sqrt(1 + (1 / 0.01 ** 2 - 1) * np.exp(-time / 0.2e-9))
    level = model.start_level(time, amplitude * np.sin(2 * np.pi * hertz * time), hertz, 0.0, settle=1e-9)
    assert level == pytest.approx(0.01, rel=0.1)


def test_start_level_of_a_running_tank_fails():
    hertz = 24e9
    time = np.arange(0, 6e-9, 1 / hertz / 64)
    with pytest.raises(model.ModelError):
        model.start_level(time, np.sin(2 * np.pi * hertz * time), hertz, 0.0, settle=1e-9)


# the model's printout and the comparison

def test_model_figures_known_answer():
    found = model.model_figures((CASES / "model_run.log").read_text())
    assert found["pout_dbm"] == pytest.approx(4.456366)
    assert found["freq_hz"] == pytest.approx(24.153e9)
    assert found["t90_ns"] == pytest.approx(0.901)


@pytest.mark.parametrize("case", ["model_run_garbled.log", "model_run_short.log", "model_run_on_early.log"])
def test_model_figures_reject_a_garbled_run(case):
    with pytest.raises(model.ModelError):
        model.model_figures((CASES / case).read_text())


def test_agreement_takes_the_worse_simulator_in_either_order():
    assert model.agreement({"icarus": 4.2, "verilator": 4.9}, 4.5) == (pytest.approx(0.4), "verilator")
    assert model.agreement({"icarus": 3.9, "verilator": 4.2}, 4.5) == (pytest.approx(0.6), "icarus")
    assert model.agreement({"icarus": 5.3, "verilator": 4.5}, 4.5) == (pytest.approx(0.8), "icarus")
    with pytest.raises(model.ModelError):
        model.agreement({}, 4.5)


def test_simulators_that_disagree_fail():
    same = {"freq_hz": 24e9, "pout_w": 2e-3, "eff_pct": 40.0}
    model.model_agree({"icarus": same, "verilator": dict(same)})
    with pytest.raises(model.ModelError, match="pout_w"):
        model.model_agree({"icarus": same, "verilator": {**same, "pout_w": 1e-3}})


def test_testbench_rejects_a_band_code_out_of_range():
    with pytest.raises(model.ModelError):
        model.testbench({}, 0.6, 8, 1.2, 0.36)


# the model itself, in both simulators

KNOWN = {
    "L_TANK_H": 400e-12, "C_FIXED_F": 100e-15, "C_BAND_F": 5e-15,
    "C_VAR_0_F": 0.0, "C_VAR_1_F": 2e-15, "C_VAR_2_F": 4e-15, "C_VAR_3_F": 6e-15, "C_VAR_4_F": 8e-15,
    "VDD_NOM_V": 1.2, "PUSH_HZ_V": -200e6,
    "R_LOAD_OHM": 20.0, "R_FEED_OHM": 2.73, "R_ON_OHM": 5.0, "NET_EFF": 0.75, "K_DC": 1.365, "K_RON": 2.0,
    "T90_S": 1e-9, "ENV_START": 1e-3,
}


def test_model_known_answer_in_both_simulators(tmp_path, monkeypatch):
    # 113 fF with 400 pH is 23.6729 GHz, less 20 MHz of pushing at 1.3 V. The drain sits at
    # 0.36 V / 1.1, so 3.9233 mW reaches the drain, half of it passes the switch, and 0.75
    # of that is 1.9617 mW (2.926 dBm) from 4.3157 mW of supply.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    results = model.run_model(KNOWN, 0.45, 2, 1.3, 0.36)
    assert set(results) == {"icarus", "verilator"}
    for found in results.values():
        assert found["freq_hz"] == pytest.approx(23.65287e9, rel=1e-6)
        assert found["pout_w"] == pytest.approx(1.96167e-3, rel=1e-4)
        assert found["pout_dbm"] == pytest.approx(2.9263, abs=1e-3)
        assert found["eff_pct"] == pytest.approx(45.4545, rel=1e-4)
        assert found["t90_ns"] == pytest.approx(1.0, abs=0.01)


def test_a_model_that_does_not_compile_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(model.ModelError, match="iverilog failed"):
        model.simulate("icarus", "module broken (\n")
    with pytest.raises(model.ModelError, match="no simulator"):
        model.simulate("nosim", "")


def test_start_check_catches_a_model_that_starts_at_the_wrong_time():
    model.check_start({"icarus": {"t90_ns": 0.9}, "verilator": {"t90_ns": 0.91}}, 0.9e-9)
    with pytest.raises(model.ModelError, match="verilator"):
        model.check_start({"icarus": {"t90_ns": 0.9}, "verilator": {"t90_ns": 1.8}}, 0.9e-9)
    with pytest.raises(model.ModelError, match="icarus"):
        model.check_start({"icarus": {"t90_ns": 0.45}, "verilator": {"t90_ns": 0.9}}, 0.9e-9)
