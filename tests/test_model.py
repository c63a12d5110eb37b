"""Known answers for the model bench: circuit variants, parameter extraction, the model, the comparison."""

import math
from pathlib import Path

import numpy as np
import pytest

import measure
import model
import netlist
import output_stage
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
    assert names == ["xcore", "xlbuf", "xln", "xmatch", "cwtp", "cwdrain"]


def test_wire_loads_follow_their_nets():
    # the centre tap's wire load goes with the oscillator; the drain's moves to VDDPA with the match
    body = lines(model.variant(subcircuits(), "hak24e", "osc_only", ("match",), join={"match": ("drain", "vddpa")}))
    assert "cwct ct vss 7.5f" in body
    assert "cwdrain vddpa vss 6f" in body
    switch = lines(model.variant(subcircuits(), "hak24e", "sw_only", ("vco", "match")))
    assert not any(line.startswith("cwct") for line in switch)
    assert "cwtp tankp vss 10f" in switch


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


def lossless(vddpa, load, feed, net_eff, ideal):
    drain = vddpa / (1 + ideal["power"] * feed / load)
    return ideal["power"] * drain ** 2 / load * net_eff


IDEAL = {"power": 1.3632, "switch_loss": 3.1356}


def test_on_resistance_inverts_the_model_stage():
    # 0.36 V behind 1.5 ohm into 20 ohm: 7.2712 mW at the drain, 5.4534 mW past a match of 0.75
    full = lossless(0.36, 20, 1.5, 0.75, IDEAL)
    assert full == pytest.approx(5.4534e-3, rel=1e-4)
    port = full / (1 + 3.1356 * 5 / 20)
    assert model.on_resistance(port, 0.36, 20, 1.5, 0.75, IDEAL) == pytest.approx(5.0, rel=1e-9)
    assert model.on_resistance(full / 2, 0.36, 20, 1.5, 0.75, IDEAL) == pytest.approx(20 / 3.1356, rel=1e-9)


def test_on_resistance_rejects_a_stage_better_than_lossless_or_dead():
    full = lossless(0.36, 20, 1.5, 0.75, IDEAL)
    with pytest.raises(model.ModelError, match="lossless"):
        model.on_resistance(1.01 * full, 0.36, 20, 1.5, 0.75, IDEAL)
    with pytest.raises(model.ModelError):
        model.on_resistance(0.0, 0.36, 20, 1.5, 0.75, IDEAL)
    with pytest.raises(model.ModelError):
        model.on_resistance(1e-3, 0.36, -20, 1.5, 0.75, IDEAL)


def test_output_parameters_place_each_supply_end():
    on = {(1.2, 0.36): 6.0, (1.08, 0.36): 8.0, (1.32, 0.36): 5.0, (1.2, 0.34): 5.8, (1.2, 0.38): 6.3}
    found = model.output_parameters(1.2, 0.36, 20, 1.5, 0.75, IDEAL, on)
    assert (found["R_ON_OHM"], found["VDD_LOW_V"], found["R_ON_VDD_LOW_OHM"]) == (6.0, 1.08, 8.0)
    assert (found["VDD_HIGH_V"], found["R_ON_VDD_HIGH_OHM"]) == (1.32, 5.0)
    assert (found["VDDPA_LOW_V"], found["R_ON_VDDPA_LOW_OHM"]) == (0.34, 5.8)
    assert (found["VDDPA_HIGH_V"], found["R_ON_VDDPA_HIGH_OHM"]) == (0.38, 6.3)
    assert (found["K_POWER"], found["K_RON"]) == (1.3632, 3.1356)

    # at the slow corner the corner's supplies are the low ends
    slow = model.output_parameters(1.08, 0.34, 20, 1.5, 0.75, IDEAL, {(1.08, 0.34): 9.0, (1.32, 0.34): 6.0, (1.08, 0.38): 9.5})
    assert (slow["VDD_LOW_V"], slow["R_ON_VDD_LOW_OHM"], slow["VDDPA_LOW_V"]) == (1.08, 9.0, 0.34)
    with pytest.raises(model.ModelError):
        model.output_parameters(1.2, 0.36, 20, 1.5, 0.75, IDEAL, {(1.08, 0.36): 8.0})


def test_fit_points_hold_one_supply_at_the_corner():
    points = model.fit_points(1.2, 0.36)
    assert points == {"nominal": (1.2, 0.36), "vdd_low": (1.08, 0.36), "vdd_high": (1.32, 0.36),
                      "vddpa_low": (1.2, 0.34), "vddpa_high": (1.2, 0.38)}


# fit set and the points judged off it

def test_fit_set_at_the_typical_corner():
    fit = model.fit_set(1.2, 0.36, 3, 0.54, 4)
    assert fit.pairs == ((1.2, 0.36), (1.08, 0.36), (1.32, 0.36), (1.2, 0.34), (1.2, 0.38))
    assert [code for code, _ in fit.tank] == [3, 3, 3, 3, 3, 4]
    assert [vtune for _, vtune in fit.tank] == pytest.approx([0, 0.3, 0.6, 0.9, 1.2, 0.6])
    assert fit.push == pytest.approx((1.14, 1.26))
    assert fit.other_code() == 4

    assert fit.holds(model.Point(1.2, 0.36, 3, 0.54))
    assert fit.holds(model.Point(1.32, 0.36, 3, 0.54))
    assert fit.holds(model.Point(1.2, 0.36, 4, 0.6))
    assert fit.holds(model.Point(1.14, 0.36, 3, 0.54))
    # a fit pair at another code or VTUNE, and a tank point at another supply, were not fit
    assert not fit.holds(model.Point(1.32, 0.36, 3, 0.6))
    assert not fit.holds(model.Point(1.08, 0.36, 4, 0.6))
    assert not fit.holds(model.Point(1.08, 0.34, 3, 0.54))


def test_fit_set_at_a_range_end_holds_three_pairs():
    fit = model.fit_set(1.08, 0.34, 1, 0.62, 2)
    assert fit.pairs == ((1.08, 0.34), (1.32, 0.34), (1.08, 0.38))


@pytest.mark.parametrize("arguments", [
    (float("nan"), 0.36, 3, 0.54, 4),
    (1.5, 0.36, 3, 0.54, 4),
    (1.2, "0.36", 3, 0.54, 4),
    (1.2, 0.36, 3, 1.4, 4),
    (1.2, 0.36, 8, 0.54, 7),
    (1.2, 0.36, 3, 0.54, 3),
    (1.2, 0.36, 3.0, 0.54, 4),
])
def test_fit_set_rejects_garbled_input(arguments):
    with pytest.raises(model.ModelError):
        model.fit_set(*arguments)


def test_offgrid_code_goes_away_from_the_other_code():
    assert model.offgrid_code(3, 4) == 2
    assert model.offgrid_code(3, 2) == 4
    # at the bank's ends the point goes past the other code
    assert model.offgrid_code(0, 1) == 2
    assert model.offgrid_code(7, 6) == 5
    with pytest.raises(model.ModelError):
        model.offgrid_code(0, 8)


def test_supply_distance_counts_half_ranges():
    assert model.supply_distance((1.08, 0.34), [(1.2, 0.36)]) == pytest.approx(math.sqrt(2))
    assert model.supply_distance((1.32, 0.38), [(1.32, 0.34), (1.2, 0.38)]) == pytest.approx(1.0)


# each corner's supplies, trim code and VTUNE, and the pairs and band code judged there
CORNERS = {
    "tt": ((1.2, 0.36, 3, 0.54, 4), {"vdd_low_vddpa_low": (1.08, 0.34), "vdd_low_vddpa_high": (1.08, 0.38)}, 2),
    "ss_hot": ((1.08, 0.34, 1, 0.62, 2), {"vdd_high_vddpa_high": (1.32, 0.38), "vdd_mid_vddpa_mid": (1.2, 0.36)}, 0),
    "ss_cold": ((1.08, 0.34, 1, 0.64, 2), {"vdd_high_vddpa_high": (1.32, 0.38), "vdd_mid_vddpa_mid": (1.2, 0.36)}, 0),
    "ff_cold": ((1.32, 0.38, 6, 0.42, 7), {"vdd_low_vddpa_low": (1.08, 0.34), "vdd_mid_vddpa_mid": (1.2, 0.36)}, 5),
}


@pytest.mark.parametrize("corner", CORNERS)
def test_offfit_points_at_each_corner(corner):
    arguments, pairs, band = CORNERS[corner]
    vdd, vddpa, code, vtune, _ = arguments
    fit = model.fit_set(*arguments)
    points = model.offfit_points(fit)
    assert set(points) == {*pairs, "band"}
    for name, pair in pairs.items():
        assert points[name] == (*pair, code, vtune)
    assert points["band"] == (vdd, vddpa, band, 0.45)
    assert not any(fit.holds(point) for point in points.values())


@pytest.mark.parametrize("code, vtune", [(3, 0.3), (3, 1.2), (4, 0.6), (3, 0.54)])
def test_offfit_points_refuse_a_fit_point(code, vtune):
    fit = model.fit_set(1.2, 0.36, 3, 0.54, 4)
    with pytest.raises(model.ModelError, match="in the fit set"):
        model.offfit_points(fit, code=code, vtune=vtune)


def test_offfit_points_refuse_a_grid_with_no_pair_off_the_fit_set():
    fit = model.fit_set(1.2, 0.36, 3, 0.54, 4)
    covered = model.FitSet(fit.supplies, fit.trim, fit.pairs + ((1.08, 0.34), (1.32, 0.38), (1.08, 0.38), (1.32, 0.34)),
                           fit.tank, fit.push)
    with pytest.raises(model.ModelError, match="diagonals"):
        model.offfit_points(covered)


@pytest.mark.parametrize("code, vtune", [(8, 0.45), (2, -0.1), (2, 1.5)])
def test_offfit_points_refuse_a_band_point_off_the_bank(code, vtune):
    with pytest.raises(model.ModelError):
        model.offfit_points(model.fit_set(1.2, 0.36, 3, 0.54, 4), code=code, vtune=vtune)


def test_fit_set_with_no_other_code_fails():
    fit = model.fit_set(1.2, 0.36, 3, 0.54, 4)
    with pytest.raises(model.ModelError, match="beside the trim code"):
        model.offfit_points(model.FitSet(fit.supplies, fit.trim, fit.pairs, fit.tank[:5], fit.push))


def simulated(power, carrier):
    return {name: {"pout_dbm_band": power[name], "freq_hz_band": carrier[name]} for name in power}


def test_point_errors_take_the_worse_simulator_and_the_signed_carrier_in_either_order():
    references = {"band": (24.30e9, 3.0)}
    power, carrier = model.point_errors(simulated({"icarus": 3.4, "verilator": 2.5}, {"icarus": 24.32e9, "verilator": 24.26e9}),
                                        references, ["band"])
    assert power["band"] == pytest.approx(0.5)
    assert carrier["band"] == pytest.approx(-40e6)
    power, carrier = model.point_errors(simulated({"icarus": 2.5, "verilator": 3.4}, {"icarus": 24.26e9, "verilator": 24.32e9}),
                                        references, ["band"])
    assert power["band"] == pytest.approx(0.5)
    assert carrier["band"] == pytest.approx(-40e6)
    power, carrier = model.point_errors(simulated({"icarus": 2.8, "verilator": 3.7}, {"icarus": 24.35e9, "verilator": 24.29e9}),
                                        references, ["band"])
    assert (power["band"], carrier["band"]) == (pytest.approx(0.7), pytest.approx(50e6))


def test_point_errors_without_a_reference_or_a_model_figure_fail():
    results = simulated({"icarus": 3.4, "verilator": 2.5}, {"icarus": 24.32e9, "verilator": 24.26e9})
    with pytest.raises(model.ModelError, match="no whole-circuit run"):
        model.point_errors(results, {}, ["band"])
    with pytest.raises(KeyError):
        model.point_errors(results, {"vdd_low_vddpa_low": (24.3e9, 3.0)}, ["vdd_low_vddpa_low"])


def test_worst_off_fit_error_in_either_order():
    assert model.worst_error({"vdd_low_vddpa_low": 0.7, "band": 0.3}) == (0.7, "vdd_low_vddpa_low")
    assert model.worst_error({"band": 0.3, "vdd_low_vddpa_low": 0.7}) == (0.7, "vdd_low_vddpa_low")
    assert model.worst_error({"vdd_low_vddpa_low": 0.2, "band": 0.3}) == (0.3, "band")


def test_worst_error_in_either_order():
    assert model.worst_error({"vdd_low": 0.2, "vddpa_high": 0.45}) == (0.45, "vddpa_high")
    assert model.worst_error({"vddpa_high": 0.45, "vdd_low": 0.2}) == (0.45, "vddpa_high")
    assert model.worst_error({"vdd_low": 0.6, "vddpa_high": 0.45}) == (0.6, "vdd_low")
    with pytest.raises(model.ModelError):
        model.worst_error({})


def test_stage_power_takes_the_port_through_the_match():
    # The linear channel of the periodic-solution test behind a match that shows 20 ohm and
    # gives 0.5 V at the port per drain volt: P = |0.5 V1|^2 / 100 with V1 from its closed form.
    gates = np.linspace(0.7 - 0.48, 0.7 + 0.48, 9)
    drains = np.linspace(-1.0, 1.5, 11)
    channel = output_stage.Channel(gates, drains, 0.05 * (1 + 0.8 * (gates[:, None] - 0.7) / 0.4) * drains[None, :])
    match = {"admittances": np.array([0.05] + [1e6] * 5, dtype=complex), "impedance": 20.0, "port_v": 10.0, "feed_ohm": 2.0}
    extra = np.array([-0.03j] + [0] * 5)
    ratio = -0.05 * 0.8 / (0.05 - 0.03j + 0.05)
    dc = 0.18 / (0.5 + 0.05 + 0.05 * 0.4 * ratio.real)
    assert model.stage_power(channel, match, extra, 0.36, 0.7, 0.4) == pytest.approx(abs(0.5 * ratio * dc) ** 2 / 100, rel=1e-5)


# block-run tables

def test_channel_table_known_answer():
    gates, drains = np.array([0.5, 1.0]), np.array([0.0, 0.5, 1.0])
    channel = model.channel_table(CASES / "model_channel.txt", gates, drains)
    assert channel(1.0, 0.5) == pytest.approx(0.05)
    assert channel(0.75, 1.0) == pytest.approx(0.0475)


@pytest.mark.parametrize("case", ["model_channel_garbled.txt", "model_channel_short.txt",
                                  "model_channel_reversed.txt", "missing.txt"])
def test_channel_table_rejects_a_garbled_sweep(case):
    with pytest.raises(model.ModelError):
        model.channel_table(CASES / case, np.array([0.5, 1.0]), np.array([0.0, 0.5, 1.0]))


def test_harmonic_table_known_answer():
    found = model.harmonic_table(CASES / "model_harmonics.txt", 24e9, ["drain", "port"])
    assert found["drain"][0] == pytest.approx(20)
    assert found["drain"][1] == pytest.approx(-1j / (2 * math.pi * 48e9 * 200e-15), rel=1e-6)
    assert found["port"][0] == pytest.approx(30 - 10j)
    with pytest.raises(model.ModelError, match="harmonics"):
        model.harmonic_table(CASES / "model_harmonics.txt", 25e9, ["drain", "port"])
    with pytest.raises(model.ModelError, match="harmonics"):
        model.harmonic_table(CASES / "model_harmonics_off.txt", 24e9, ["drain", "port"])


def test_tank_sources_start_at_the_mean_in_antiphase():
    lines = model.tank_sources(24e9, {"p": (0.9, 0.7), "n": (0.91, 0.72)}).splitlines()
    assert lines[0] == "vtankp xdut.tankp 0 dc 0.9 sin(0.9 0.7 2.4e+10 0 0 0)"
    assert lines[1] == "vtankn xdut.tankn 0 dc 0.91 sin(0.91 0.72 2.4e+10 0 0 180)"


# EN_PA delays

def enable_envelope(rise, fall, on_tau, off_tau, final=2e-3, period=1 / 24e9, stop=None):
    mids = np.arange(period / 2, (stop or fall + 10 * off_tau), period)
    powers = np.full(len(mids), 1e-12)
    on = (mids > rise) & (mids <= fall)
    powers[on] = final * (1 - np.exp(-(mids[on] - rise) / on_tau))
    after = mids > fall
    held = final * (1 - np.exp(-(fall - rise) / on_tau))
    powers[after] = held * np.exp(-(mids[after] - fall) / off_tau)
    return mids, powers


def test_enable_delays_known_answer():
    mids, powers = enable_envelope(1e-9, 61e-9, 5e-9, 0.5e-9)
    on, off = model.enable_delays(mids, powers, 1e-9, 61e-9)
    assert on == pytest.approx(5e-9 * math.log(10), rel=0.01)
    assert off == pytest.approx(0.5e-9 * math.log(10), rel=0.02)

    # a slower rise and a faster fall swap which delay is longer
    mids, powers = enable_envelope(1e-9, 61e-9, 3e-9, 1.5e-9)
    on, off = model.enable_delays(mids, powers, 1e-9, 61e-9)
    assert on == pytest.approx(3e-9 * math.log(10), rel=0.01)
    assert off == pytest.approx(1.5e-9 * math.log(10), rel=0.02)


def test_enable_delays_reject_swapped_edges_an_unsettled_or_unreleased_stage():
    mids, powers = enable_envelope(1e-9, 61e-9, 5e-9, 0.5e-9)
    with pytest.raises(model.ModelError):
        model.enable_delays(mids, powers, 61e-9, 1e-9)
    slow_mids, slow_powers = enable_envelope(1e-9, 61e-9, 40e-9, 0.5e-9)
    with pytest.raises(measure.MeasureError, match="never settles"):
        model.enable_delays(slow_mids, slow_powers, 1e-9, 61e-9)
    held = mids <= 61e-9
    with pytest.raises(model.ModelError, match="never falls"):
        model.enable_delays(mids, np.where(held, powers, powers[held][-1]), 1e-9, 61e-9)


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
    found = model.model_figures((CASES / "model_run.log").read_text(), ["vdd_low", "vddpa_high"])
    assert found["freq_hz_vdd_low"] == pytest.approx(24.141e9)
    assert found["pout_dbm"] == pytest.approx(4.456366)
    assert found["freq_hz"] == pytest.approx(24.153e9)
    assert found["t90_ns"] == pytest.approx(0.901)
    assert (found["pa_on_ns"], found["pa_off_ns"]) == (pytest.approx(30.16), pytest.approx(1.5))
    assert found["pout_dbm_vddpa_high"] == pytest.approx(4.50303)
    with pytest.raises(model.ModelError, match="vdd_high"):
        model.model_figures((CASES / "model_run.log").read_text(), ["vdd_low", "vdd_high"])


@pytest.mark.parametrize("case", ["model_run_garbled.log", "model_run_short.log", "model_run_on_early.log"])
def test_model_figures_reject_a_garbled_run(case):
    with pytest.raises(model.ModelError):
        model.model_figures((CASES / case).read_text())


def test_model_figures_reject_a_garbled_point_carrier():
    with pytest.raises(model.ModelError, match="freq_hz_band"):
        model.model_figures((CASES / "model_run_point_garbled.log").read_text(), ["vdd_low", "band"])


def test_agreement_takes_the_worse_simulator_in_either_order():
    assert model.agreement({"icarus": 4.2, "verilator": 4.9}, 4.5) == (pytest.approx(0.4), "verilator")
    assert model.agreement({"icarus": 3.9, "verilator": 4.2}, 4.5) == (pytest.approx(0.6), "icarus")
    assert model.agreement({"icarus": 5.3, "verilator": 4.5}, 4.5) == (pytest.approx(0.8), "icarus")
    with pytest.raises(model.ModelError):
        model.agreement({}, 4.5)


def test_simulators_that_disagree_fail():
    same = {"freq_hz": 24e9, "pout_w": 2e-3, "eff_pct": 40.0, "pout_dbm_vdd_low": 2.5}
    model.model_agree({"icarus": same, "verilator": dict(same)})
    with pytest.raises(model.ModelError, match="pout_w"):
        model.model_agree({"icarus": same, "verilator": {**same, "pout_w": 1e-3}})
    with pytest.raises(model.ModelError, match="vdd_low"):
        model.model_agree({"icarus": same, "verilator": {**same, "pout_dbm_vdd_low": 2.6}})


def test_testbench_rejects_a_band_code_out_of_range():
    with pytest.raises(model.ModelError):
        model.testbench({}, 0.6, 8, 1.2, 0.36)
    with pytest.raises(model.ModelError):
        model.testbench({}, 0.6, 3, 1.2, 0.36, {"band": model.Point(1.2, 0.36, 9, 0.45)})


# the model itself, in both simulators

KNOWN = {
    "L_TANK_H": 400e-12, "C_FIXED_F": 100e-15, "C_BAND_F": 5e-15,
    "C_VAR_0_F": 0.0, "C_VAR_1_F": 2e-15, "C_VAR_2_F": 4e-15, "C_VAR_3_F": 6e-15, "C_VAR_4_F": 8e-15,
    "VDD_NOM_V": 1.2, "PUSH_HZ_V": -200e6,
    "R_LOAD_OHM": 20.0, "R_FEED_OHM": 1.5, "NET_EFF": 0.75, "K_POWER": 1.3632, "K_RON": 3.1356,
    "VDDPA_NOM_V": 0.36, "R_ON_OHM": 5.0,
    "VDD_LOW_V": 1.08, "R_ON_VDD_LOW_OHM": 6.5, "VDD_HIGH_V": 1.32, "R_ON_VDD_HIGH_OHM": 4.0,
    "VDDPA_LOW_V": 0.34, "R_ON_VDDPA_LOW_OHM": 4.6, "VDDPA_HIGH_V": 0.38, "R_ON_VDDPA_HIGH_OHM": 5.6,
    "T90_S": 1e-9, "ENV_START": 1e-3, "T_PA_ON_S": 20e-9, "T_PA_OFF_S": 2e-9,
}


def test_model_known_answer_in_both_simulators(tmp_path, monkeypatch):
    # 113 fF with 400 pH is 23.6729 GHz, less 20 MHz of pushing at 1.3 V. The drain sits at
    # 0.36 V / 1.10224 = 0.32661 V and takes 7.2708 mW from 8.0142 mW of supply. At 1.3 V the
    # on-resistance is 4.1667 ohm, so the switch passes 1 / 1.65326 of it and the match 0.75
    # of that: 3.2984 mW (5.1830 dBm).
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # 1.08 V gives 6.5 ohm (4.3149 dBm); 0.38 V adds 0.6 ohm and 0.34 V at 1.14 V gives
    # 5.75 + 4.6 - 5 = 5.35 ohm (4.2247 dBm). At code 3 and 0.45 V the tank holds 118 fF,
    # 23.1659 GHz less 20 MHz, with the power of the main point; code 2 at 0.45 V holds the
    # main point's 113 fF, and 1.08 V pushes it up by 24 MHz.
    points = {"vdd_low": model.Point(1.08, 0.36, 2, 0.45), "vddpa_high": model.Point(1.3, 0.38, 2, 0.45),
              "between": model.Point(1.14, 0.34, 2, 0.45), "band": model.Point(1.3, 0.36, 3, 0.45)}
    results = model.run_model(KNOWN, 0.45, 2, 1.3, 0.36, points)
    assert set(results) == {"icarus", "verilator"}
    for found in results.values():
        assert found["freq_hz"] == pytest.approx(23.65287e9, rel=1e-6)
        assert found["pout_w"] == pytest.approx(3.29841e-3, rel=1e-4)
        assert found["pout_dbm"] == pytest.approx(5.1830, abs=1e-3)
        assert found["eff_pct"] == pytest.approx(41.157, rel=1e-4)
        assert found["t90_ns"] == pytest.approx(1.0, abs=0.01)
        assert found["pout_dbm_vdd_low"] == pytest.approx(4.3149, abs=1e-3)
        assert found["pout_dbm_vddpa_high"] == pytest.approx(5.4123, abs=1e-3)
        assert found["pout_dbm_between"] == pytest.approx(4.2247, abs=1e-3)
        assert found["pout_dbm_band"] == pytest.approx(5.1830, abs=1e-3)
        assert found["freq_hz_band"] == pytest.approx(23.14590e9, rel=1e-6)
        assert found["freq_hz_vdd_low"] == pytest.approx(23.69687e9, rel=1e-6)
    model.check_enable(results, 20e-9, 2e-9)
    with pytest.raises(model.ModelError, match="on delay"):
        model.check_enable(results, 2e-9, 2e-9)
    with pytest.raises(model.ModelError, match="off delay"):
        model.check_enable(results, 20e-9, 20e-9)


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


def test_enable_check_catches_a_model_that_ignores_its_delays_in_either_simulator():
    good = {"pa_on_ns": 30.0, "pa_off_ns": 1.5}
    model.check_enable({"icarus": good, "verilator": dict(good)}, 30e-9, 1.5e-9)
    with pytest.raises(model.ModelError, match="verilator"):
        model.check_enable({"icarus": good, "verilator": {**good, "pa_on_ns": 0.005}}, 30e-9, 1.5e-9)
    with pytest.raises(model.ModelError, match="icarus"):
        model.check_enable({"icarus": {**good, "pa_off_ns": 0.005}, "verilator": good}, 30e-9, 1.5e-9)
