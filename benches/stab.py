"""Rollett K and Edwards-Sinsky mu of the buffer and the output stage at their bias point, from ngspice S-parameters."""

import re
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

START = 1e9
STOP = 40e9
POINTS = 781
CARRIER = 24.15e9
# The match gives the output stage a deep S12 dip near 14 GHz whether L_n is there or not, so
# the neutralization's null is looked for around the carrier only.
NULL_BAND = (0.75 * CARRIER, 1.33 * CARRIER)
TANK_COMMON_MODE = 0.7
Z0 = 50
S_VECTORS = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]


class StabilityError(Exception):
    pass


# Inductors of the top level

def inductor(instance, node_a, node_b, path=spice.CELLS / "hak24e.sp"):
    """The l= of one lumped inductor in the top level, as written there."""
    text = Path(path).read_text()
    pattern = rf"(?im)^\s*{instance}\s+{node_a}\s+{node_b}\s+ind\s+l\s*=\s*(\S+)\s*$"
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise StabilityError(f"{path} has no single line '{instance} {node_a} {node_b} ind l=...'")
    return found[0]


# Nets of the top level that the stability decks rebuild, with their wire loads
WIRED_NETS = ("TANKP", "TANKN", "BUFD", "SWG", "NEUT", "DRAIN")


def wire_loads(nets=WIRED_NETS, path=spice.CELLS / "hak24e.sp"):
    """The top level's wire capacitor to VSS on each net, as deck lines to ground."""
    text = Path(path).read_text()
    lines = []
    for net in nets:
        found = re.findall(rf"(?im)^\s*(C\w+)\s+{net}\s+VSS\s+(\S+)\s*$", text)
        if len(found) != 1:
            raise StabilityError(f"{path} has {len(found)} wire capacitors from {net} to VSS, not one")
        name, value = found[0]
        lines.append(f"{name} {net.lower()} 0 {value}")
    return lines


# Decks

def core(neutralized=True):
    lines = [
        "Vsupply supply 0 {vdd}",
        "Rsupply supply vdd 0.1",
        "Vsupplypa supplypa 0 {vddpa}",
        "Rsupplypa supplypa vddpa 0.1",
        "Iref 0 iref 100u",
        "XCORE vdd 0 iref vdd vbp tankp tankn bufd swg neut drain hak24e_core",
        f"XLBUF vdd bufd ind l={inductor('XLBUF', 'VDD', 'BUFD')}",
        "XMATCH vddpa 0 drain rfout match",
        *wire_loads(),
    ]
    if neutralized:
        lines.append(f"XLN swg neut ind l={inductor('XLN', 'SWG', 'NEUT')}")
    else:
        # Without L_n the node between it and Cn floats, so we give it a 1 Gohm DC return.
        # The operating point then needs no gmin stepping, and the branch stays open at RF.
        lines.append("Rneut neut 0 1g")
    return lines


def tank_termination(node):
    return [f"Vbias_{node} bias_{node} 0 {TANK_COMMON_MODE}", f"Rterm_{node} bias_{node} {node} {Z0}"]


def port(number, node, dc=0, coupled=False):
    """A port source on NODE. A coupled one sits behind 1 uF and leaves the node's DC alone."""
    if not coupled:
        return [f"Vport{number} {node} 0 dc {dc} ac 1 portnum {number} z0 {Z0}"]
    return [f"Vport{number} port{number} 0 dc 0 ac 1 portnum {number} z0 {Z0}",
            f"Cport{number} port{number} {node} 1u"]


def buffer_deck():
    return (core() + port(1, "tankp", dc=TANK_COMMON_MODE) + port(2, "swg", coupled=True)
            + tank_termination("tankn") + [f"Rload rfout 0 {Z0}"])


def output_deck(neutralized=True):
    return (core(neutralized) + port(1, "swg", coupled=True) + port(2, "rfout")
            + tank_termination("tankp") + tank_termination("tankn"))


# We use ngspice's own .sp analysis. Its port sources keep their DC value behind the series z0
# in the operating point, so the tank port carries the 0.7 V common mode itself. A save list
# leaves .sp without its S vectors, so the deck keeps the default save.
def control(name):
    return f"""
.control
set num_threads=1
op
print v(tankp) v(swg) v(bufd) v(drain) i(Vsupply) i(Vsupplypa)
sp lin {POINTS} {START:g} {STOP:g}
option numdgt=12
set wr_singlescale
set wr_vecnames
wrdata {name}.sdata {" ".join(S_VECTORS)}
.endc
"""


def simulate(name, lines):
    spice.run(name, "\n".join(lines) + "\n" + control(name))
    frequency, s = read_sweep(spice.workdir() / f"{name}.sdata")
    if len(frequency) != POINTS:
        raise StabilityError(f"{name} returned {len(frequency)} frequencies, not {POINTS}")
    path = spice.workdir() / f"{name}.s2p"
    write_touchstone(path, frequency, s)
    return read_touchstone(path)


# Touchstone in and out

def read_sweep(path):
    """Frequency and the 2x2 S matrices from wrdata of s_1_1 s_2_1 s_1_2 s_2_2 on one scale."""
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = ["frequency"] + [name for name in S_VECTORS for _ in "ri"]
    if lines[0].split() != header:
        raise StabilityError(f"{path} does not start with the header '{' '.join(header)}'")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise StabilityError(f"{path} holds a line that is not numbers: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != 9:
        raise StabilityError(f"{path} needs rows of frequency and four complex S values, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise StabilityError(f"{path} holds a value that is not finite")

    frequency = table[:, 0]
    values = table[:, 1::2] + 1j * table[:, 2::2]
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return frequency, s


def write_touchstone(path, frequency, s):
    """Touchstone 1.0, real and imaginary parts. A 2-port row runs S11 S21 S12 S22."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (len(frequency), 2, 2):
        raise StabilityError(f"S has shape {s.shape} for {len(frequency)} frequencies, not a 2-port")
    rows = [f"# Hz S RI R {Z0}"]
    for f, matrix in zip(frequency, s):
        cells = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        rows.append(f"{f:.12e} " + " ".join(f"{c.real:.12e} {c.imag:.12e}" for c in cells))
    Path(path).write_text("\n".join(rows) + "\n")


def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"{path} is missing")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise StabilityError(f"{path} is not a readable Touchstone file: {error}") from None
    if network.nports != 2 or len(network.f) == 0:
        raise StabilityError(f"{path} holds {network.nports} ports and {len(network.f)} points, not a 2-port sweep")
    if not np.all(np.isfinite(network.s)):
        raise StabilityError(f"{path} holds an S value that is not finite")
    return network


# Figures

def in_band(network, start=START, stop=STOP):
    """The sweep points from start to stop. A sweep that does not cover them raises."""
    if network.f.min() > start * (1 + 1e-9) or network.f.max() < stop * (1 - 1e-9):
        raise StabilityError(f"the sweep runs {network.f.min():g} to {network.f.max():g} Hz, short of {start:g} to {stop:g} Hz")
    return (network.f >= start * (1 - 1e-9)) & (network.f <= stop * (1 + 1e-9))


def lowest(network, values, name, start=START, stop=STOP):
    """Least of a figure sampled on the sweep, over the band, and the frequency where it falls."""
    band = in_band(network, start, stop)
    values = np.asarray(values, dtype=float)[band]
    if not np.all(np.isfinite(values)):
        raise StabilityError(f"{name} is not finite in the band")
    k = int(np.argmin(values))
    return float(values[k]), float(network.f[band][k])


def k_least(network, start=START, stop=STOP):
    """Least Rollett K over the band and its frequency. An S12 or S21 of exactly zero gives K = inf and raises."""
    return lowest(network, network.stability, "K", start, stop)


def k_min(network, start=START, stop=STOP):
    return k_least(network, start, stop)[0]


def edwards_sinsky(s):
    """Load and source mu of each 2x2 S matrix.

    Either one above 1 alone shows unconditional stability, where K needs |Delta| < 1 beside it.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or len(s) == 0:
        raise StabilityError(f"S has shape {s.shape}, not a sweep of 2x2 matrices")
    if not np.all(np.isfinite(s)):
        raise StabilityError("S holds a value that is not finite")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        load = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + coupling)
        source = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + coupling)
    return load, source


def mu_least(network, start=START, stop=STOP):
    """Least of load and source mu over the band, and its frequency."""
    load, source = edwards_sinsky(network.s)
    return lowest(network, np.minimum(load, source), "mu", start, stop)


def s_db(network, row, column, frequency=CARRIER):
    """|S(row, column)| in dB at a swept frequency, ports counted from 1."""
    index = np.flatnonzero(np.isclose(network.f, frequency, rtol=0, atol=1.0))
    if len(index) != 1:
        raise StabilityError(f"the sweep has no point at {frequency:g} Hz")
    return float(20 * np.log10(np.abs(network.s[index[0], row - 1, column - 1])))


def s12_null(network, start=START, stop=STOP):
    """Frequency of the deepest null of |S12| in the band.

    A null's depth is how far it dips below the lower of the highest points on either side of it,
    in dB, so a shallow ripple on the low skirt under 10 GHz never wins over the neutralization's
    notch. Near a null |S12|^2 is close to a parabola in frequency, so we place it between sweep
    points by a parabola through the lowest point and its two neighbours.
    """
    band = np.flatnonzero((network.f >= start * (1 - 1e-9)) & (network.f <= stop * (1 + 1e-9)))
    if len(band) < 3:
        raise StabilityError(f"the sweep has {len(band)} points from {start:g} to {stop:g} Hz, too few to find a null")
    frequency = network.f[band]
    power = np.abs(network.s[band, 0, 1]) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-300))
    inner = np.arange(1, len(band) - 1)
    minima = inner[(power[inner] < power[inner - 1]) & (power[inner] <= power[inner + 1])]
    if len(minima) == 0:
        raise StabilityError(f"|S12| has no minimum between {frequency[0]:g} and {frequency[-1]:g} Hz")
    depths = [min(level[:k].max(), level[k + 1:].max()) - level[k] for k in minima]
    k = minima[int(np.argmax(depths))]

    below, at, above = power[k - 1], power[k], power[k + 1]
    curvature = below - 2 * at + above
    step = (frequency[k + 1] - frequency[k - 1]) / 2
    offset = 0.5 * (below - above) / curvature if curvature > 0 else 0.0
    return float(frequency[k] + offset * step)


def drain_load():
    """Parallel R and L that match presents to the drain at the carrier, port in 50 ohm."""
    lines = [
        "Vsupplypa supplypa 0 {vddpa}",
        "Rsupplypa supplypa vddpa 0.1",
        "XMATCH vddpa 0 drain rfout match",
        f"Rload rfout 0 {Z0}",
        "Idrive 0 drain dc 0 ac 1",
        ".control",
        f"ac lin 1 {CARRIER:g} {CARRIER:g}",
        "let admittance = 1 / v(drain)",
        "let match_r_ohm = 1 / real(admittance)",
        f"let match_l_ph = -1e12 / (2 * pi * {CARRIER:g} * imag(admittance))",
        "print match_r_ohm match_l_ph",
        ".endc",
    ]
    return spice.values(spice.run("stab_match", "\n".join(lines)), ["match_r_ohm", "match_l_ph"])


def main():
    buffer = simulate("stab_buffer", buffer_deck())
    output = simulate("stab_output", output_deck())
    bare = simulate("stab_output_noln", output_deck(neutralized=False))

    # the pull bench's control runs the output stage without L_n
    least = {}
    for name, network in (("buffer", buffer), ("output", output), ("output_noln", bare)):
        least[name], k_hz = k_least(network)
        mu, mu_hz = mu_least(network)
        spice.figure(f"k_{name}_min", least[name])
        spice.figure(f"k_{name}_ghz", k_hz / 1e9)
        spice.figure(f"mu_{name}_min", mu)
        spice.figure(f"mu_{name}_ghz", mu_hz / 1e9)
    spice.figure("k_min", min(least["buffer"], least["output"]))

    spice.figure("s12_output_db", s_db(output, 1, 2))
    spice.figure("s12_output_noln_db", s_db(bare, 1, 2))
    spice.figure("s12_null_ghz", s12_null(output, *NULL_BAND) / 1e9)
    spice.figure("s21_buffer_db", s_db(buffer, 2, 1))
    spice.figure("s21_output_db", s_db(output, 2, 1))
    for name, value in drain_load().items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (StabilityError, spice.SimulationError) as error:
        sys.exit(f"stab: {error}")
