import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pn  # noqa: E402


def parallel_rlc(freq, r, l, c):
    w = 2 * np.pi * np.asarray(freq)
    return 1 / (1 / r + 1j * w * c + 1 / (1j * w * l))


def capacitance(f0, l):
    return 1 / ((2 * math.pi * f0) ** 2 * l)


# Leeson

def test_leeson_hand_case():
    # f0 24 GHz, Q 8, 1 V across 500 ohm, F 2, 300 K, 10 MHz:
    # Ps = 1 mW, 2FkT/Ps = 1.6568e-17, (f0/(2 Q df))^2 = 150^2, so -124.285 dBc/Hz
    assert pn.leeson(24e9, 8, 1.0, 500, 2, 300) == pytest.approx(-124.2853, abs=0.001)


def test_leeson_tracks_each_part():
    base = pn.leeson(24e9, 8, 1.0, 500, 2, 300)
    assert pn.leeson(24e9, 16, 1.0, 500, 2, 300) == pytest.approx(base - 6.02, abs=0.01)
    assert pn.leeson(24e9, 8, 2.0, 500, 2, 300) == pytest.approx(base - 6.02, abs=0.01)
    assert pn.leeson(24e9, 8, 1.0, 1000, 2, 300) == pytest.approx(base + 3.01, abs=0.01)
    assert pn.leeson(24e9, 8, 1.0, 500, 4, 300) == pytest.approx(base + 3.01, abs=0.01)


@pytest.mark.parametrize("bad", [0, -1, float("nan"), float("inf")])
def test_leeson_refuses_bad_parts(bad):
    with pytest.raises(pn.MeasureError):
        pn.leeson(24e9, bad, 1.0, 500, 2, 300)
    with pytest.raises(pn.MeasureError):
        pn.leeson(24e9, 8, 1.0, 500, bad, 300)


# Tuning line

def test_tuning_line_hand_case():
    # Kv 1.7 GHz/V, 10 kohm, 300 K, 10 MHz:
    # Kv^2 4kTR = 2.89e18 * 1.6568e-16 = 478.8 Hz^2/Hz, over 2 fm^2 = 2e14 gives 2.394e-12
    assert pn.tuning_line(1.7e9, 10e3, 300) == pytest.approx(-116.21, abs=0.01)


def test_tuning_line_tracks_each_part():
    base = pn.tuning_line(1.7e9, 10e3, 300)
    assert pn.tuning_line(3.4e9, 10e3, 300) == pytest.approx(base + 6.02, abs=0.01)
    assert pn.tuning_line(1.7e9, 20e3, 300) == pytest.approx(base + 3.01, abs=0.01)
    assert pn.tuning_line(1.7e9, 10e3, 600) == pytest.approx(base + 3.01, abs=0.01)
    assert pn.tuning_line(1.7e9, 10e3, 300, offset=20e6) == pytest.approx(base - 6.02, abs=0.01)
    assert pn.tuning_line(-1.7e9, 10e3, 300) == pytest.approx(base)


@pytest.mark.parametrize("bad", [0, -1, float("nan"), float("inf")])
def test_tuning_line_refuses_bad_parts(bad):
    if bad != -1:
        with pytest.raises(pn.MeasureError):
            pn.tuning_line(bad, 10e3, 300)
    with pytest.raises(pn.MeasureError):
        pn.tuning_line(1.7e9, bad, 300)
    with pytest.raises(pn.MeasureError):
        pn.tuning_line(1.7e9, 10e3, bad)


# Varactor bias resistors

def thermal(ohms, kelvin=300):
    return 4 * pn.BOLTZMANN * kelvin * ohms


def test_bias_resistors_hand_case():
    # Kv 1.7 GHz/V, two 5 kohm at 300 K, 10 MHz: each gate moves the carrier by Kv/2, so each
    # resistor gives (0.85e9)^2 * 8.284e-17 / 2e14 = 2.992e-13 and the pair 5.985e-13
    assert pn.bias_resistors_line(1.7e9, [thermal(5e3)] * 2) == pytest.approx(-122.23, abs=0.01)


def test_bias_resistors_act_like_half_of_one_on_the_line():
    # two uncorrelated 5 kohm through Kv/2 each equal 2.5 kohm in series with the VTUNE source
    pair = pn.bias_resistors_line(1.7e9, [thermal(5e3)] * 2)
    assert pair == pytest.approx(pn.tuning_line(1.7e9, 2.5e3, 300), abs=1e-9)
    assert pair == pytest.approx(pn.tuning_line(1.7e9, 10e3, 300) - 6.02, abs=0.01)


def test_bias_resistors_track_each_part():
    base = pn.bias_resistors_line(1.7e9, [thermal(5e3)] * 2)
    assert pn.bias_resistors_line(3.4e9, [thermal(5e3)] * 2) == pytest.approx(base + 6.02, abs=0.01)
    assert pn.bias_resistors_line(1.7e9, [thermal(10e3)] * 2) == pytest.approx(base + 3.01, abs=0.01)
    assert pn.bias_resistors_line(1.7e9, [thermal(5e3)] * 2, offset=20e6) == pytest.approx(base - 6.02, abs=0.01)
    assert pn.bias_resistors_line(-1.7e9, [thermal(5e3)] * 2) == pytest.approx(base)
    # unequal resistors add in power, in either order
    assert pn.bias_resistors_line(1.7e9, [thermal(2e3), thermal(8e3)]) == pytest.approx(base, abs=1e-9)
    assert pn.bias_resistors_line(1.7e9, [thermal(8e3), thermal(2e3)]) == pytest.approx(base, abs=1e-9)


@pytest.mark.parametrize("kv, densities", [
    (1.7e9, [8e-17]), (1.7e9, [8e-17] * 3), (1.7e9, []), (1.7e9, [8e-17, 0]), (1.7e9, [8e-17, -8e-17]),
    (1.7e9, [8e-17, float("nan")]), (0, [8e-17] * 2), (float("inf"), [8e-17] * 2),
])
def test_bias_resistors_refuse_bad_parts(kv, densities):
    with pytest.raises(pn.MeasureError):
        pn.bias_resistors_line(kv, densities)


def test_combine_adds_powers():
    assert pn.combine(-120, -120) == pytest.approx(-116.99, abs=0.01)
    # -116.2 and -122.4 dBc/Hz: 2.399e-12 + 5.754e-13 = 2.974e-12, so -115.27
    assert pn.combine(-116.2, -122.4) == pytest.approx(-115.27, abs=0.01)
    assert pn.combine(-122.4, -116.2) == pytest.approx(pn.combine(-116.2, -122.4))
    assert pn.combine(-110) == pytest.approx(-110)


@pytest.mark.parametrize("levels", [(), (-120, float("nan")), (float("-inf"), -120)])
def test_combine_refuses_bad_levels(levels):
    with pytest.raises(pn.MeasureError):
        pn.combine(*levels)


def test_gain_from_two_runs_in_either_order():
    low, high = (0.6, 24.20e9), (0.65, 24.15e9)
    assert pn.gain(low, high) == pytest.approx(-1.0e9)
    assert pn.gain(high, low) == pytest.approx(-1.0e9)
    assert pn.gain((0.3, 23.9e9), (0.4, 24.07e9)) == pytest.approx(1.7e9)


@pytest.mark.parametrize("runs", [((0.6, 24e9), (0.6, 24.1e9)), ((0.6, float("nan")), (0.65, 24e9)),
                                  ((float("inf"), 24e9), (0.65, 24e9))])
def test_gain_refuses_bad_runs(runs):
    with pytest.raises(pn.MeasureError):
        pn.gain(*runs)


@pytest.mark.parametrize("vtune, expected", [(0.6, (0.575, 0.625)), (0.0, (0.0, 0.05)), (1.2, (1.15, 1.2)),
                                             (0.01, (0.0, 0.05))])
def test_around_stays_in_range(vtune, expected):
    assert pn.around(vtune) == pytest.approx(expected)


@pytest.mark.parametrize("line, ohms", [("rtune vtunes vtune 10k", 10e3), ("RTUNE vtunes vtune 4.7K", 4.7e3),
                                        ("rtune a b 2e4", 2e4), ("rtune a b 1meg", 1e6)])
def test_line_resistance(line, ohms):
    assert pn.line_resistance(f"vtunes vtunes 0 0.6\n{line}\nxdut vdd 0 hak24e\n") == pytest.approx(ohms)


@pytest.mark.parametrize("text", ["vtunes vtunes 0 0.6\nxdut vdd 0 hak24e\n", "rtune vtunes vtune 10x\n",
                                  "rtune vtunes vtune\n"], ids=["missing", "garbled", "no value"])
def test_line_resistance_refuses(text):
    with pytest.raises(pn.MeasureError):
        pn.line_resistance(text)


def test_line_resistance_of_the_carrier_bench():
    assert pn.line_resistance(pn.carrier.bench(3, 0.6)) == pytest.approx(10e3)


# Resonance and Q

@pytest.mark.parametrize("r", [200.0, 400.0])
def test_q_of_parallel_rlc(r):
    l = 0.2e-9
    c = capacitance(24e9, l)
    q = r / (2 * math.pi * 24e9 * l)
    freq = np.linspace(18e9, 30e9, 801)

    f0, rp, found = pn.resonance(freq, parallel_rlc(freq, r, l, c))
    assert f0 == pytest.approx(24e9, rel=1e-4)
    assert rp == pytest.approx(r, rel=0.01)
    assert found == pytest.approx(q, rel=0.01)


def test_resonance_allows_a_falling_loss():
    # the loss halves across the sweep, so |Z| peaks above B = 0
    l = 0.2e-9
    c = capacitance(24e9, l)
    freq = np.linspace(18e9, 30e9, 801)
    r = np.linspace(300, 600, 801)
    impedance = parallel_rlc(freq, r, l, c)
    assert freq[np.argmax(np.abs(impedance))] > 24.02e9

    f0, rp, q = pn.resonance(freq, impedance)
    assert f0 == pytest.approx(24e9, rel=1e-4)
    assert rp == pytest.approx(450, rel=0.01)
    assert q == pytest.approx(450 / (2 * math.pi * 24e9 * l), rel=0.01)


@pytest.mark.parametrize("big, small", [((20e9, 800.0), (27e9, 300.0)), ((27e9, 800.0), (20e9, 300.0))],
                         ids=["larger first", "larger second"])
def test_resonance_takes_the_larger_peak(big, small):
    l = 0.1e-9
    freq = np.linspace(17e9, 31e9, 1401)
    impedance = sum(parallel_rlc(freq, r, l, capacitance(f, l)) for f, r in (big, small))

    f0, rp, _ = pn.resonance(freq, impedance)
    assert f0 == pytest.approx(big[0], rel=0.01)
    assert rp == pytest.approx(big[1], rel=0.05)


def test_resonance_refuses_an_edge_peak():
    freq = np.linspace(18e9, 22e9, 101)
    with pytest.raises(pn.MeasureError, match="edge"):
        pn.resonance(freq, parallel_rlc(freq, 400, 0.2e-9, capacitance(24e9, 0.2e-9)))


def test_resonance_refuses_garbled_sweeps():
    freq = np.linspace(18e9, 30e9, 101)
    impedance = parallel_rlc(freq, 400, 0.2e-9, capacitance(24e9, 0.2e-9))
    with pytest.raises(pn.MeasureError):
        pn.resonance(freq[:-1], impedance)
    with pytest.raises(pn.MeasureError):
        pn.resonance(freq[::-1], impedance)
    broken = impedance.copy()
    broken[40] = np.nan
    with pytest.raises(pn.MeasureError):
        pn.resonance(freq, broken)
    with pytest.raises(pn.MeasureError):
        pn.resonance([], [])


def test_loaded_tank_takes_loss_and_susceptance_apart():
    full = 1 / np.array([-0.003 + 0.001j])
    passive = 1 / np.array([0.002 - 0.004j])
    assert 1 / pn.loaded_tank(full, passive)[0] == pytest.approx(0.002 + 0.001j)


# Noise factor

def test_noise_factor_from_a_known_excess():
    kelvin = 300.0
    l = 0.2e-9
    freq = np.linspace(18e9, 30e9, 801)
    impedance = parallel_rlc(freq, 400, l, capacitance(24e9, l))
    onoise = np.sqrt(3 * 4 * pn.BOLTZMANN * kelvin * impedance.real)
    assert pn.noise_factor(freq, onoise, impedance, 24e9, kelvin) == pytest.approx(3, rel=1e-6)


def test_noise_factor_refuses_bad_noise():
    kelvin = 300.0
    l = 0.2e-9
    freq = np.linspace(18e9, 30e9, 11)
    impedance = parallel_rlc(freq, 400, l, capacitance(24e9, l))
    onoise = np.sqrt(4 * pn.BOLTZMANN * kelvin * impedance.real)
    for broken in (onoise[:-1], np.where(freq > 24e9, np.nan, onoise), -onoise, np.zeros_like(onoise)):
        with pytest.raises(pn.MeasureError):
            pn.noise_factor(freq, broken, impedance, 24e9, kelvin)
    with pytest.raises(pn.MeasureError, match="outside"):
        pn.noise_factor(freq, onoise, impedance, 31e9, kelvin)


# ngspice sweep files

def test_read_sweep(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.80e+10  2.07e+01  1.80e+10  7.96e+01\n"
                    " 1.81e+10  2.08e+01  1.81e+10  7.97e+01\n"
                    " 1.82e+10  2.09e+01  1.82e+10  7.98e+01\n")
    freq, columns = pn.read_sweep(path, ["zr", "zi"])
    assert list(freq) == [1.80e10, 1.81e10, 1.82e10]
    assert list(columns["zi"]) == [79.6, 79.7, 79.8]


@pytest.mark.parametrize("text", [
    "",
    " 1.80e+10  2.1e-09\n 1.81e+10  nan\n 1.82e+10  2.2e-09\n",
    " 1.80e+10  2.1e-09\n 1.81e+10\n 1.82e+10  2.2e-09\n",
    " 1.80e+10  2.1e-09\n 1.81e+10  2.1e-09x\n 1.82e+10  2.2e-09\n",
    " 1.80e+10  2.1e-09  1.80e+10  1.0\n 1.81e+10  2.1e-09  1.81e+10  1.0\n",
    " 1.80e+10  2.1e-09\n 1.81e+10  2.2e-09\n",
], ids=["empty", "nan", "short row", "garbled", "extra columns", "two points"])
def test_read_sweep_refuses_garbled_output(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(pn.MeasureError):
        pn.read_sweep(path, ["onoise_spectrum"])


def test_read_sweep_refuses_a_missing_file(tmp_path):
    with pytest.raises(pn.MeasureError, match="missing"):
        pn.read_sweep(tmp_path / "noise.txt", ["onoise_spectrum"])


# Cut netlist

VCO = """* vco
.subckt vco VDD VSS VTUNE B2 B1 B0 EN_OSC VBP TANKP TANKN CT
XMP TANKP TANKN VSS VSS sg13_lv_nmos w=24u
+ l=0.13u ng=12
XMN TANKN TANKP VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XVP VTUNE TANKP VTUNE VSS sg13_lv_nmos w=8u l=0.5u ng=8
.ends vco
"""


def test_cut_pair_grounds_the_gates_for_ac():
    cut = pn.cut_pair(pn.subcircuit(VCO, "vco"))
    assert cut[0].startswith(".subckt vco_cut VDD VSS")
    assert "XMP TANKP pn_gate0 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12" in cut
    assert "lpn_cut0 TANKN pn_gate0 1" in cut
    assert "cpn_cut0 pn_gate0 VSS 1" in cut
    assert "XMN TANKN pn_gate1 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12" in cut
    assert "XVP VTUNE TANKP VTUNE VSS sg13_lv_nmos w=8u l=0.5u ng=8" in cut
    assert cut[-1] == ".ends vco"


def test_cut_pair_takes_the_tank_node_on_either_side():
    # Magic's netlist may name the side on the opposite tank node the source
    text = VCO.replace("XMP TANKP TANKN VSS VSS", "XMP VSS TANKN TANKP VSS").replace("XMN TANKN TANKP VSS VSS", "XMN src TANKP TANKN VSS")
    cut = pn.cut_pair(pn.subcircuit(text, "vco"))
    assert "XMP VSS pn_gate0 TANKP VSS sg13_lv_nmos w=24u l=0.13u ng=12" in cut
    assert "lpn_cut0 TANKN pn_gate0 1" in cut
    assert "XMN src pn_gate1 TANKN VSS sg13_lv_nmos w=24u l=0.13u ng=12" in cut
    assert "lpn_cut1 TANKP pn_gate1 1" in cut


def test_cut_pair_needs_both_devices():
    with pytest.raises(pn.MeasureError, match="1 cross-coupled"):
        pn.cut_pair(pn.subcircuit(VCO.replace("XMN TANKN TANKP", "XMN TANKN VBP"), "vco"))
    with pytest.raises(pn.MeasureError, match="no complete"):
        pn.subcircuit(VCO.replace(".ends vco", ""), "vco")


# Varactor bias resistors in the netlist

VARACTORS = """.subckt vco VDD VSS VTUNE TANKP TANKN
XCVP TANKP VARP cap_cmim w=8u l=8u
XCVN TANKN VARN cap_cmim w=8u l=8u
XRVP VTUNE VARP VSS rppd w=0.5u l=9.5u
XRVN VTUNE VARN VSS rppd w=0.5u l=9.5u
XRF VTUNE FILT VSS rppd w=0.5u l=20u
XCF FILT VSS cap_cmim w=8u l=8u
XVNP VSS VARP VSS VSS sg13_lv_nmos w=16u l=0.26u ng=16
XVNN VSS VARN VSS VSS sg13_lv_nmos w=16u l=0.26u ng=16
.ends vco
"""


def test_bias_resistors_of_the_schematic():
    # XRF sits on VTUNE too but drives no gate
    found = pn.bias_resistors(pn.subcircuit(VARACTORS, "vco"))
    assert found == [("XRVP", "VARP", "w=0.5u l=9.5u"), ("XRVN", "VARN", "w=0.5u l=9.5u")]


def test_bias_resistors_of_an_extraction():
    # Magic's order: gate node first, lower case, and a bulk parameter
    text = (VARACTORS.replace("XRVP VTUNE VARP VSS rppd w=0.5u l=9.5u", "X126 varp VTUNE VSS rppd l=9.5u w=0.5u b=0")
            .replace("XRVN VTUNE VARN VSS rppd w=0.5u l=9.5u", "X207 varn VTUNE VSS rppd l=9.6u w=0.5u b=0")
            .replace("VARP", "varp").replace("VARN", "varn"))
    found = pn.bias_resistors(pn.subcircuit(text, "vco"))
    assert found == [("X126", "varp", "l=9.5u w=0.5u b=0"), ("X207", "varn", "l=9.6u w=0.5u b=0")]


@pytest.mark.parametrize("old, new", [
    ("XRVN VTUNE VARN", "XRVN VTUNE VARP"),
    ("XRVN VTUNE VARN VSS rppd", "XRVN VTUNE VARN VSS rhigh"),
    ("XVNN VSS VARN", "XVNN VARN VSS"),
], ids=["same gate", "other resistor", "no gate"])
def test_bias_resistors_refuse_another_circuit(old, new):
    with pytest.raises(pn.MeasureError, match="not one on each"):
        pn.bias_resistors(pn.subcircuit(VARACTORS.replace(old, new), "vco"))


# Tail bias path

def test_tail_gate_line_hand_case():
    # Kvbp 1.2 GHz/V, 20 nV/rtHz, 10 MHz: 1.44e18 * 4e-16 = 576 Hz^2/Hz, over 2e14 gives 2.88e-12
    assert pn.tail_gate_line(1.2e9, (20e-9) ** 2) == pytest.approx(-115.41, abs=0.01)


def test_tail_gate_line_tracks_each_part():
    base = pn.tail_gate_line(1.2e9, (20e-9) ** 2)
    assert pn.tail_gate_line(2.4e9, (20e-9) ** 2) == pytest.approx(base + 6.02, abs=0.01)
    assert pn.tail_gate_line(1.2e9, 2 * (20e-9) ** 2) == pytest.approx(base + 3.01, abs=0.01)
    assert pn.tail_gate_line(1.2e9, (20e-9) ** 2, offset=20e6) == pytest.approx(base - 6.02, abs=0.01)
    assert pn.tail_gate_line(-1.2e9, (20e-9) ** 2) == pytest.approx(base)


@pytest.mark.parametrize("kvbp, density", [(0, 4e-16), (float("nan"), 4e-16), (1.2e9, 0), (1.2e9, -4e-16),
                                           (1.2e9, float("inf")), (1.2e9, float("nan"))])
def test_tail_gate_line_refuses_bad_parts(kvbp, density):
    with pytest.raises(pn.MeasureError):
        pn.tail_gate_line(kvbp, density)


def test_tail_current_line_hand_case():
    # 40 MHz/mA, tail 3e-22 and switch 1e-22 A^2/Hz: 1.6e21 * 4e-22 = 0.64, over 2e14 gives 3.2e-15
    assert pn.tail_current_line(40e9, [3e-22, 1e-22]) == pytest.approx(-144.95, abs=0.01)


def test_tail_current_line_adds_both_devices_in_either_order():
    both = pn.tail_current_line(40e9, [3e-22, 1e-22])
    assert pn.tail_current_line(40e9, [1e-22, 3e-22]) == pytest.approx(both, abs=1e-9)
    assert pn.tail_current_line(40e9, [2e-22, 2e-22]) == pytest.approx(both, abs=1e-9)
    assert pn.tail_current_line(-40e9, [3e-22, 1e-22]) == pytest.approx(both)
    assert pn.tail_current_line(80e9, [3e-22, 1e-22]) == pytest.approx(both + 6.02, abs=0.01)
    # the same as the gate line's arithmetic with the summed density
    assert both == pytest.approx(pn.frequency_noise(40e9, 4e-22), abs=1e-9)


@pytest.mark.parametrize("slope, densities", [
    (40e9, [3e-22]), (40e9, [3e-22] * 3), (40e9, []), (40e9, [3e-22, 0]), (40e9, [3e-22, -1e-22]),
    (40e9, [3e-22, float("nan")]), (0, [3e-22, 1e-22]), (float("inf"), [3e-22, 1e-22]),
])
def test_tail_current_line_refuses_bad_parts(slope, densities):
    with pytest.raises(pn.MeasureError):
        pn.tail_current_line(slope, densities)


def test_gain_of_a_current_step_in_either_order():
    low, high = (-0.4e-3, 24.10e9), (0.4e-3, 24.14e9)
    assert pn.gain(low, high, least=1e-6) == pytest.approx(50e9)
    assert pn.gain(high, low, least=1e-6) == pytest.approx(50e9)
    assert pn.gain((-0.4e-3, 24.14e9), (0.4e-3, 24.10e9), least=1e-6) == pytest.approx(-50e9)
    # in volts' resolution the two currents are the same setting
    with pytest.raises(pn.MeasureError):
        pn.gain(low, high)


BIASED = """.subckt vco VDD VSS VTUNE EN_OSC VBP TANKP TANKN CT
XMP TANKP TANKN SRC VSS sg13_lv_nmos w=14u l=0.13u ng=7
XMN TANKN TANKP SRC VSS sg13_lv_nmos w=14u l=0.13u ng=7
XTAIL CT VBPF VDD VDD sg13_lv_pmos w=285u l=0.13u ng=57
XRTG VBP VBPF VSS rppd w=0.5u l=9.5u
XCTG VDD VBPF VDD VDD sg13_lv_pmos w=225u l=4u ng=10
XEN SRC EN VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20
XI2N EN ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends vco
"""


def test_tail_path_of_the_schematic():
    tail, switch = pn.tail_path(pn.subcircuit(BIASED, "vco"))
    assert tail == ("XTAIL", "CT", "VBPF", "VDD", "VDD", "sg13_lv_pmos", "w=285u l=0.13u ng=57")
    assert switch[:5] == ("XEN", "SRC", "EN", "VSS", "VSS")


def test_tail_path_of_an_extraction():
    # Magic's names and its choice of drain and source
    text = (BIASED.replace("XTAIL CT VBPF VDD VDD", "X20 VDD vbpf CT VDD").replace("XEN SRC EN VSS VSS", "X11 VSS en src VSS")
            .replace("XMP TANKP TANKN SRC", "X6 src TANKN TANKP").replace("SRC", "src"))
    tail, switch = pn.tail_path(pn.subcircuit(text, "vco"))
    assert tail[:5] == ("X20", "VDD", "vbpf", "CT", "VDD")
    assert switch[:5] == ("X11", "VSS", "en", "src", "VSS")


def test_tail_path_of_the_cell():
    tail, switch = pn.tail_path(pn.subcircuit((pn.spice.CELLS / "vco.sp").read_text(), "vco"))
    assert tail[0] == "XTAIL" and tail[2] == "VBPF"
    assert switch[0] == "XEN"


@pytest.mark.parametrize("old, new, message", [
    ("XTAIL CT", "XTAIL CTX", "0 PMOS"),
    ("XCTG VDD VBPF VDD", "XCTG CT VBPF VDD", "2 PMOS"),
    ("XEN SRC EN VSS", "XEN SRC EN VDD", "0 NMOS"),
    ("XMN TANKN TANKP SRC", "XMN TANKN TANKP SRC2", "share one source"),
], ids=["no tail", "two on CT", "no switch", "split pair"])
def test_tail_path_refuses_another_circuit(old, new, message):
    with pytest.raises(pn.MeasureError, match=message):
        pn.tail_path(pn.subcircuit(BIASED.replace(old, new), "vco"))


def test_offset_gate_moves_the_tail_gate_alone():
    lines = pn.subcircuit(BIASED, "vco")
    tail, _ = pn.tail_path(lines)
    copy = pn.offset_gate(lines, tail, -0.01, "vco_pn")
    assert copy[0] == ".subckt vco_pn VDD VSS VTUNE EN_OSC VBP TANKP TANKN CT"
    assert "XTAIL CT pn_offset VDD VDD sg13_lv_pmos w=285u l=0.13u ng=57" in copy
    # the source holds the tail's gate at the filtered node plus the step
    assert copy[-2:] == ["vpn_offset pn_offset VBPF dc -0.01", ".ends vco"]
    assert "XCTG VDD VBPF VDD VDD sg13_lv_pmos w=225u l=4u ng=10" in copy
    assert "XRTG VBP VBPF VSS rppd w=0.5u l=9.5u" in copy


def test_offset_gate_refuses_a_missing_tail():
    lines = pn.subcircuit(BIASED, "vco")
    tail, _ = pn.tail_path(lines)
    with pytest.raises(pn.MeasureError, match="0 instances"):
        pn.offset_gate(lines, ("XOTHER",) + tail[1:], 0.01, "vco_pn")
    with pytest.raises(pn.MeasureError, match="gate"):
        pn.offset_gate(lines, tail[:2] + ("VBP",) + tail[3:], 0.01, "vco_pn")


def test_cut_top_takes_a_suffix():
    top = pn.cut_top((pn.spice.CELLS / "hak24e.sp").read_text(), "pn")
    assert top[0].startswith(".subckt hak24e_pn ")
    assert [line for line in top if line.split()[-1:] == ["vco_pn"]] != []
    assert not [line for line in top if line.split()[-1:] == ["vco"]]
