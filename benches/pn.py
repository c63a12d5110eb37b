"""Phase noise at 10 MHz offset: a Leeson estimate from .noise, the tank Q and the amplitude,
plus the FM noise of the tuning line's source resistance and of the varactors' bias resistors through Kv,
and of the tail's bias path through the tail gate and the centre tap."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import carrier  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSET = 10e6
SETTLE = 2e-9
STOP = 4e-9
KV_STEP = 0.05
TAIL_GATE_STEP = 0.01
CT_STEP = 0.4e-3
VTUNE_RANGE = (0.0, 1.2)


# Arithmetic

def leeson(f0, q, amplitude, rp, factor, kelvin, offset=OFFSET):
    """Single-sideband phase noise in dBc/Hz, with Ps = amplitude^2 / (2 Rp) in the tank loss."""
    for name, value in (("f0", f0), ("Q", q), ("amplitude", amplitude), ("Rp", rp),
                        ("F", factor), ("T", kelvin), ("offset", offset)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} = {value} can't go into Leeson's formula")
    power = amplitude ** 2 / (2 * rp)
    return 10 * math.log10(2 * factor * BOLTZMANN * kelvin / power * (1 + (f0 / (2 * q * offset)) ** 2))


def tuning_line(kv, resistance, kelvin, offset=OFFSET):
    """Phase noise in dBc/Hz from the thermal noise of the VTUNE source resistance.

    The noise voltage 4kTR moves the carrier by Kv per volt, and a frequency noise S_f
    gives L = S_f / (2 fm^2). .noise of the differential tank cannot see it, because VTUNE
    moves both varactors together.
    """
    for name, value in (("|Kv|", abs(kv)), ("R", resistance), ("T", kelvin), ("offset", offset)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} = {value} can't go into the tuning-line noise")
    return 10 * math.log10(kv ** 2 * 4 * BOLTZMANN * kelvin * resistance / (2 * offset ** 2))


def bias_resistors_line(kv, densities, offset=OFFSET):
    """Phase noise in dBc/Hz from the two varactor bias resistors, each given by its noise in V^2/Hz.

    A varactor gate has no DC path but its own resistor, so well below the gate node's RC corner
    (some hundred MHz) the resistor's whole noise voltage sits on that one varactor. By symmetry
    each gate carries half of Kv, which VTUNE's own source reaches through both, and the two
    resistors are uncorrelated, so their FM noise adds in power. Their noise near the carrier is
    a tank loss and already counts in F.
    """
    if len(densities) != 2:
        raise MeasureError(f"the tank has two varactor gates, not {len(densities)} noise densities")
    for name, value in [("|Kv|", abs(kv)), ("offset", offset)] + [("S_v", value) for value in densities]:
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} = {value} can't go into the bias resistors' noise")
    return 10 * math.log10(sum((kv / 2) ** 2 * density / (2 * offset ** 2) for density in densities))


def frequency_noise(slope, density, offset=OFFSET):
    """Phase noise in dBc/Hz of a noise density (unit^2/Hz) that moves the carrier by slope Hz per unit."""
    for name, value in (("|slope|", abs(slope)), ("density", density), ("offset", offset)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} = {value} can't go into the frequency noise")
    return 10 * math.log10(slope ** 2 * density / (2 * offset ** 2))


def tail_gate_line(kvbp, density, offset=OFFSET):
    """Phase noise in dBc/Hz from the noise of the tail gate node (V^2/Hz) through Kvbp (Hz/V).

    Kvbp is taken with the gate offset at DC, so it holds the whole path through the tail
    current and the centre tap, and the gate's noise at the offset acts through it alone.
    """
    return frequency_noise(kvbp, density, offset)


def tail_current_line(slope, densities, offset=OFFSET):
    """Phase noise in dBc/Hz from the own drain current noise (A^2/Hz) of the tail and of the
    enable switch, both taken as a current into the centre tap, through slope in Hz/A.

    Their gate-driven noise is left out here because tail_gate_line counts it.
    """
    if len(densities) != 2:
        raise MeasureError(f"the centre tap takes the noise of the tail and the enable switch, not {len(densities)} densities")
    for value in densities:
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"S_i = {value} can't go into the centre tap's noise")
    return frequency_noise(slope, sum(densities), offset)


def combine(*levels):
    """Sum of uncorrelated noise levels given in dB."""
    if not levels or not all(math.isfinite(level) for level in levels):
        raise MeasureError(f"can't add the noise levels {levels}")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def gain(low, high, least=1e-3):
    """Hz per unit from two (setting, Hz) runs at the same code, whose settings differ by more than least.

    Kv takes VTUNE in volts, Kvbp the tail gate offset, and the centre tap's slope a current in amperes.
    """
    (v1, f1), (v2, f2) = sorted([low, high])
    if not all(math.isfinite(value) for value in (v1, f1, v2, f2)) or not v2 - v1 > least:
        raise MeasureError(f"a slope needs two finite runs at settings more than {least:g} apart, got {low} and {high}")
    return (f2 - f1) / (v2 - v1)


def around(vtune, step=KV_STEP, limits=VTUNE_RANGE):
    """Two VTUNE values step apart, centred on vtune and kept inside the tuning range."""
    low = min(max(vtune - step / 2, limits[0]), limits[1] - step)
    return low, low + step


def line_resistance(text):
    """The VTUNE source resistance (rtune) of a carrier bench, in ohms.

    Only the bench's source is counted here. The varactors' bias resistors inside the oscillator
    count in bias_resistors_line.
    """
    found = re.search(r"(?im)^rtune\s+\S+\s+\S+\s+(\S+)\s*$", text)
    if not found:
        raise MeasureError("the bench has no VTUNE source resistor rtune")
    value = re.fullmatch(r"(?i)([0-9.]+(?:e[-+]?[0-9]+)?)(k|meg|m|)", found[1])
    if not value:
        raise MeasureError(f"rtune = {found[1]} is not a resistance")
    return float(value[1]) * {"k": 1e3, "meg": 1e6, "m": 1e-3, "": 1.0}[value[2].lower()]


def loaded_tank(full, passive):
    """The tank as the oscillator sees it: the susceptance of the whole circuit, the loss of the cut one.

    Grounding the pair gates for AC also takes their gate and Miller capacitance off the tank,
    so the cut circuit alone resonates far above the carrier.
    """
    full = np.asarray(full, dtype=complex)
    passive = np.asarray(passive, dtype=complex)
    if full.shape != passive.shape or np.any(full == 0) or np.any(passive == 0):
        raise MeasureError("the two AC sweeps do not match or hold a zero impedance")
    return 1 / ((1 / passive).real + 1j * (1 / full).imag)


def resonance(freq, impedance):
    """Resonance of a sampled tank impedance: frequency, Rp and Q.

    We take the largest |Z| sample and the zero crossing of the susceptance nearest to it.
    A loss that falls with frequency moves the |Z| peak above that crossing, so we allow any
    crossing inside the -3 dB band. Q = (f0/2)|d(phase)/df| there, which for Y = G + jB is
    f0/(2G) dB/df.
    """
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != impedance.shape or len(freq) < 3:
        raise MeasureError("the AC sweep needs at least three points with one impedance each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(impedance))):
        raise MeasureError("the AC sweep holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the AC sweep frequencies do not rise")
    if np.any(impedance == 0):
        raise MeasureError("the AC sweep holds a zero impedance")

    magnitude = np.abs(impedance)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError(f"|Z| peaks at the sweep edge ({freq[peak] / 1e9:.3f} GHz), not at a resonance")

    admittance = 1 / impedance
    susceptance = admittance.imag
    band = magnitude >= magnitude[peak] / math.sqrt(2)
    crossings = [k for k in range(len(freq) - 1)
                 if susceptance[k] <= 0 < susceptance[k + 1] and band[k] and band[k + 1]]
    if not crossings:
        raise MeasureError(f"the susceptance does not cross zero near the |Z| peak ({freq[peak] / 1e9:.3f} GHz)")
    k = min(crossings, key=lambda k: abs(k - peak))

    step = freq[k + 1] - freq[k]
    fraction = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    f0 = freq[k] + fraction * step
    conductance = admittance.real[k] + fraction * (admittance.real[k + 1] - admittance.real[k])
    if conductance <= 0:
        raise MeasureError(f"the tank conductance at {f0 / 1e9:.3f} GHz is {conductance:.3g} S, not a loss")
    slope = (susceptance[k + 1] - susceptance[k]) / step
    return f0, 1 / conductance, f0 * slope / (2 * conductance)


def noise_factor(freq, onoise, impedance, f0, kelvin):
    """Total output noise over the noise of the tank loss alone (4kT Re Z), at f0."""
    freq = np.asarray(freq, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != onoise.shape or freq.shape != impedance.shape or len(freq) < 2:
        raise MeasureError("the noise sweep and the AC sweep must have the same points")
    if not (np.all(np.isfinite(onoise)) and np.all(np.isfinite(impedance))):
        raise MeasureError("the noise sweep holds a value that is not finite")
    if np.any(onoise <= 0):
        raise MeasureError("the noise sweep holds an output noise that is not positive")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0 / 1e9:.3f} GHz is outside the noise sweep")
    if not kelvin > 0:
        raise MeasureError(f"T = {kelvin} K")

    thermal = 4 * BOLTZMANN * kelvin * impedance.real
    if np.any(thermal <= 0):
        raise MeasureError("Re(Z) is not positive across the noise sweep")
    return float(np.interp(f0, freq, onoise ** 2 / thermal))


def read_sweep(path, names):
    """Frequency and the named columns of a wrdata file from an AC or noise sweep."""
    columns = measure.read_wrdata(path, names)
    freq = columns.pop("time")
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path} is not a rising frequency sweep")
    return freq, columns


# Netlists

def subcircuit(text, name):
    """The lines of one .subckt in a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    inside = None
    for line in joined:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = [line]
        elif inside is not None:
            inside.append(line)
            if words and words[0].lower() == ".ends":
                return inside
    raise MeasureError(f"the netlist has no complete .subckt {name}")


def cut_pair(lines):
    """The vco with its cross-coupling cut for AC only.

    Each pair gate is fed from the opposite drain through 1 H and held to VSS by 1 F, so the
    DC operating point is the oscillator's own while at the carrier the gates are grounded.
    """
    ports = lines[0].split()[2:]
    if "vss" not in [port.lower() for port in ports]:
        raise MeasureError("the vco has no VSS port")
    cut = [" ".join([".subckt", "vco_cut"] + ports)]
    pair = 0
    for line in lines[1:]:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        nodes = [node.lower() for node in positional[:-1]]
        # Magic may put the opposite tank node on either side of the channel
        if (words[:1] and words[0][0].lower() == "x" and len(nodes) == 4 and "mos" in positional[-1].lower()
                and nodes[1] in ("tankp", "tankn") and ({"tankp", "tankn"} - {nodes[1]}) & {nodes[0], nodes[2]}):
            gate = f"pn_gate{pair}"
            cut.append(" ".join([words[0], positional[0], gate] + words[3:]))
            cut.append(f"lpn_cut{pair} {positional[1]} {gate} 1")
            cut.append(f"cpn_cut{pair} {gate} VSS 1")
            pair += 1
        else:
            cut.append(line)
    if pair != 2:
        raise MeasureError(f"the vco has {pair} cross-coupled devices between TANKP and TANKN, not 2")
    return cut


def bias_resistors(lines):
    """The rppd resistors from VTUNE to the varactor gates of the vco: (instance, gate node, parameters).

    Only a node that drives a MOS gate counts, so a resistor elsewhere on VTUNE is left out.
    """
    devices = [[word for word in line.split() if "=" not in word] for line in lines[1:]]
    gates = {words[2].lower() for words in devices
             if len(words) == 6 and words[0][0].lower() == "x" and "mos" in words[-1].lower()}
    found = []
    for line in lines[1:]:
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if not (len(positional) == 5 and positional[0][0].lower() == "x" and positional[-1].lower() == "rppd"):
            continue
        ends = [node.lower() for node in positional[1:3]]
        if "vtune" not in ends:
            continue
        gate = positional[2] if ends[0] == "vtune" else positional[1]
        if gate.lower() in gates:
            found.append((positional[0], gate, " ".join(word for word in words if "=" in word)))
    if len(found) != 2 or found[0][1].lower() == found[1][1].lower():
        raise MeasureError(f"the vco has {len(found)} rppd resistors from VTUNE to varactor gates, not one on each of two gates")
    return found


def mos_lines(lines):
    """The MOS instances of a subcircuit as (instance, drain, gate, source, bulk, model, parameters)."""
    found = []
    for line in lines[1:]:
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if len(positional) == 6 and positional[0][0].lower() == "x" and "mos" in positional[-1].lower():
            found.append(tuple(positional) + (" ".join(word for word in words if "=" in word),))
    return found


def tail_path(lines):
    """The tail and the enable switch of the vco, each as mos_lines gives it.

    The tail is the PMOS on CT. The enable switch is the NMOS between the pair's common source
    and VSS, where the pair is found as in cut_pair.
    """
    devices = mos_lines(lines)
    tails = [device for device in devices
             if "pmos" in device[5].lower() and "ct" in (device[1].lower(), device[3].lower())]
    if len(tails) != 1:
        raise MeasureError(f"the vco has {len(tails)} PMOS devices on CT, not one tail")
    tank = {"tankp", "tankn"}
    sources = []
    for device in devices:
        drain, gate, source = (node.lower() for node in device[1:4])
        if "nmos" in device[5].lower() and gate in tank and (tank - {gate}) & {drain, source}:
            sources.append(source if drain in tank else drain)
    if len(sources) != 2 or sources[0] != sources[1]:
        raise MeasureError(f"the vco's cross-coupled devices do not share one source node ({sources})")
    switches = [device for device in devices
                if "nmos" in device[5].lower() and {device[1].lower(), device[3].lower()} == {sources[0], "vss"}]
    if len(switches) != 1:
        raise MeasureError(f"the vco has {len(switches)} NMOS devices from the pair's source to VSS, not one enable switch")
    return tails[0], switches[0]


def offset_gate(lines, tail, step, name):
    """The vco as NAME with its tail's gate held step volts above the tail gate node by a source of its own."""
    ports = lines[0].split()[2:]
    copy = [" ".join([".subckt", name] + ports)]
    moved = 0
    for line in lines[1:]:
        words = line.split()
        if words and words[0] == tail[0]:
            if words[2] != tail[2]:
                raise MeasureError(f"{tail[0]} has its gate on {words[2]}, not {tail[2]}")
            words[2] = "pn_offset"
            moved += 1
        copy.append(" ".join(words))
    if moved != 1:
        raise MeasureError(f"the vco holds {moved} instances {tail[0]}, not one")
    copy.insert(-1, f"vpn_offset pn_offset {tail[2]} dc {step:.6g}")
    return copy


def cut_top(text, suffix="cut"):
    """hak24e as hak24e_SUFFIX, with vco_SUFFIX in place of vco."""
    lines = subcircuit(text, "hak24e")
    words = lines[0].split()
    top = [" ".join([words[0], f"hak24e_{suffix}"] + words[2:])]
    swapped = 0
    for line in lines[1:]:
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if words and words[0][0].lower() == "x" and positional[-1].lower() == "vco":
            index = len(positional) - 1
            words[index] = f"vco_{suffix}"
            swapped += 1
        top.append(" ".join(words))
    if swapped != 1:
        raise MeasureError(f"hak24e places {swapped} vco instances, not 1")
    return top


# Decks

def transient(code, vtune, devices):
    """Carrier and differential fundamental amplitude of the whole circuit into 50 ohm, and the
    mean voltage of each terminal node of the devices once running."""
    f0, waves = carrier.frequency(code, vtune, "pn_tran", STOP, SETTLE, devices=devices)
    means = {node: measure.average(waves["time"], values, SETTLE) for node, values in waves["nodes"].items()}
    means[netlist.GROUND] = 0.0
    return f0, abs(measure.fundamental(waves["time"], waves["tankp"] - waves["tankn"], f0, SETTLE)), means


def tuning_gain(code, vtune):
    """Kv at the operating point, from two short whole-circuit runs at the same code."""
    runs = []
    for index, point in enumerate(around(vtune)):
        hertz, _ = carrier.frequency(code, point, f"pn_kv{index}")
        runs.append((point, hertz))
    return gain(*runs), runs


def tail_gate_gain(code, vtune, vco, tail):
    """Kvbp at the operating point, from two short whole-circuit runs with the tail gate offset both ways."""
    top = cut_top((spice.CELLS / "hak24e.sp").read_text(), "pn")
    runs = []
    for index, step in enumerate((-TAIL_GATE_STEP, TAIL_GATE_STEP)):
        cells = "\n".join(offset_gate(vco, tail, step, "vco_pn") + [""] + top)
        hertz, _ = carrier.frequency(code, vtune, f"pn_kvbp{index}", top="hak24e_pn", cells=cells)
        runs.append((step, hertz))
    return gain(*runs), runs


def centre_tap_gain(code, vtune, centre_tap):
    """Carrier slope in Hz/A for a current into the centre tap, from two short whole-circuit runs."""
    runs = []
    for index, current in enumerate((-CT_STEP, CT_STEP)):
        hertz, _ = carrier.frequency(code, vtune, f"pn_dfdi{index}", cells=f"ipn_ct 0 {centre_tap} dc {current:.6g}")
        runs.append((current, hertz))
    return gain(*runs, least=1e-6), runs


def drain_noise(kelvin, parts):
    """Own drain current noise at OFFSET in A^2/Hz of each device alone, every terminal held by an ideal source.

    parts maps a key to (model, parameters, {terminal: volts}). Each drain source's current is read
    through a 1 ohm CCVS, and a 5 kohm rppd read the same way must give 4kT/R.
    """
    elements = ["vpn_check pn_check 0 dc 0.1 ac 1", "XRPN_CHECK pn_check 0 0 rppd w=0.5u l=9.5u",
                "hpn_check pn_check_i 0 vpn_check 1"]
    control = [".control", "op", "print i(vpn_check)"]
    for key, (model, parameters, volts) in parts.items():
        nodes = {terminal: f"pn_{key}_{terminal}" for terminal in "dgsb"}
        for terminal, node in nodes.items():
            elements.append(f"vpn_{key}_{terminal} {node} 0 dc {volts[terminal]:.6g}" + (" ac 1" if terminal == "g" else ""))
        elements.append(f"xpn_{key} {nodes['d']} {nodes['g']} {nodes['s']} {nodes['b']} {model} {parameters}")
        elements.append(f"hpn_{key} pn_{key}_i 0 vpn_{key}_d 1")
    for key, source in [("check", "vpn_check")] + [(key, f"vpn_{key}_g") for key in parts]:
        control += [f"noise v(pn_{key}_i) {source} lin 1 {OFFSET:g} {OFFSET:g}",
                    f"let {key}_noise = onoise_spectrum", f"print {key}_noise"]
    log = spice.run("pn_drain_noise", "\n".join(elements + control + [".endc"]))
    found = spice.values(log, ["i(vpn_check)"] + [f"{key}_noise" for key in ["check", *parts]])
    ohms = 0.1 / abs(found["i(vpn_check)"])
    ratio = found["check_noise"] ** 2 / (4 * BOLTZMANN * kelvin / ohms)
    if not 0.8 < ratio < 1.25:
        raise MeasureError(f"the current meter reads {ratio:.3g} times the thermal noise of {ohms / 1e3:.3g} kohm")
    return {key: found[f"{key}_noise"] ** 2 for key in parts}


def sweep_impedance(folder, name, top, sweep, code, vtune, elements=(), analyses=()):
    """Differential impedance across TANKP and TANKN of one top level, and the run's log."""
    data = folder / f"{name}_ac.txt"
    data.unlink(missing_ok=True)
    body = list(elements) + [carrier.bench(code, vtune, top=top)] + [
        "IIN xdut.tankn xdut.tankp dc 0 ac 1",
        ".control",
        "save v(xdut.tankp) v(xdut.tankn)",
        f"ac {sweep}",
        "let zr = real(v(xdut.tankp) - v(xdut.tankn))",
        "let zi = imag(v(xdut.tankp) - v(xdut.tankn))",
        f"wrdata {data.name} zr zi",
    ] + list(analyses) + [".endc"]
    log = spice.run(name, "\n".join(body))
    freq, columns = read_sweep(data, ["zr", "zi"])
    return freq, columns["zr"] + 1j * columns["zi"], log


def small_signal(folder, center, kelvin, code, vtune, gate, points=801):
    """Impedance of the oscillator and of its cut copy, and the cut copy's .noise, over +-25 % of center.

    The varactor bias resistors come back as (instance, gate node, ohms, V^2/Hz at OFFSET), from
    copies of the same geometry alone between a node and ground. The whole circuit's .noise gives
    the tail gate node's density at OFFSET in V^2/Hz.
    """
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vco = subcircuit(netlist, "vco")
    biasing = bias_resistors(vco)
    cut = folder / "pn_cut_cells.sp"
    cut.write_text("\n".join(cut_pair(vco) + [""]
                             + cut_top((spice.CELLS / "hak24e.sp").read_text())) + "\n")
    sweep = f"lin {points} {0.75 * center:.6g} {1.25 * center:.6g}"

    tail_gate = ["delete all", f"noise v({gate}) IIN lin 1 {OFFSET:g} {OFFSET:g}",
                 "let tail_gate_noise = onoise_spectrum", "print tail_gate_noise"]
    freq, full, full_log = sweep_impedance(folder, "pn_full", "hak24e", sweep, code, vtune, analyses=tail_gate)
    gate_density = spice.values(full_log, ["tail_gate_noise"])["tail_gate_noise"] ** 2

    noise_data = folder / "pn_noise.txt"
    noise_data.unlink(missing_ok=True)
    elements = [
        f'.include "{cut}"',
        "XRCHK_PPD rcheck_ppd 0 0 rppd w=0.5u l=9.5u",
        "ICHK_PPD 0 rcheck_ppd dc 0 ac 1",
        "XRCHK_HIGH rcheck_high 0 0 rhigh w=0.5u l=6.8u",
        "ICHK_HIGH 0 rcheck_high dc 0 ac 1",
    ]
    for index, (_, _, parameters) in enumerate(biasing):
        elements += [f"XRCHK_BIAS{index} rcheck_bias{index} 0 0 rppd {parameters}",
                     f"ICHK_BIAS{index} 0 rcheck_bias{index} dc 0 ac 1"]
    # A save list leaves .noise nothing to write, so drop it first.
    analyses = [
        "delete all",
        f"noise v(xdut.tankp,xdut.tankn) IIN {sweep}",
        "setplot noise1",
        f"wrdata {noise_data.name} onoise_spectrum",

        # poly resistor noise check
        "ac lin 1 1meg 1meg",
        "let rppd_ohm = real(v(rcheck_ppd))",
        "let rhigh_ohm = real(v(rcheck_high))",
        "print rppd_ohm rhigh_ohm",
        "noise v(rcheck_ppd) ICHK_PPD lin 1 1meg 1meg",
        "let rppd_noise = onoise_spectrum",
        "print rppd_noise",
        "noise v(rcheck_high) ICHK_HIGH lin 1 1meg 1meg",
        "let rhigh_noise = onoise_spectrum",
        "print rhigh_noise",
    ]

    # varactor bias resistors at the offset
    kinds = ["rppd", "rhigh"] + [f"bias{index}" for index in range(len(biasing))]
    for kind in kinds[2:]:
        analyses += [
            f"ac lin 1 {OFFSET:g} {OFFSET:g}",
            f"let {kind}_ohm = real(v(rcheck_{kind}))",
            f"print {kind}_ohm",
            f"noise v(rcheck_{kind}) ICHK_{kind.upper()} lin 1 {OFFSET:g} {OFFSET:g}",
            f"let {kind}_noise = onoise_spectrum",
            f"print {kind}_noise",
        ]
    cut_freq, passive, log = sweep_impedance(folder, "pn_cut", "hak24e_cut", sweep, code, vtune, elements, analyses)
    noise_freq, noise = read_sweep(noise_data, ["onoise_spectrum"])
    if not (np.allclose(freq, cut_freq, rtol=1e-9) and np.allclose(freq, noise_freq, rtol=1e-9)):
        raise MeasureError("the AC and noise sweeps have different frequencies")

    # The poly resistors load the tank, so a silent model would pull F down.
    check = spice.values(log, [f"{kind}_{value}" for kind in kinds for value in ("ohm", "noise")])
    for kind in kinds:
        ratio = check[f"{kind}_noise"] ** 2 / (4 * BOLTZMANN * kelvin * check[f"{kind}_ohm"])
        if not 0.8 < ratio < 1.25:
            raise MeasureError(f"{kind} makes {ratio:.3g} times its thermal noise in .noise")

    bias = [(instance, gate, check[f"bias{index}_ohm"], check[f"bias{index}_noise"] ** 2)
            for index, (instance, gate, _) in enumerate(biasing)]
    return freq, full, passive, noise["onoise_spectrum"], bias, gate_density


def main():
    folder = spice.workdir()
    kelvin = spice.corner_parameter("temp") + 273.15

    vco = subcircuit(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "vco")
    tail, switch = tail_path(vco)
    circuit = carrier.circuit_devices()
    devices = {}
    for key, local in (("tail", tail), ("switch", switch)):
        found = [device for device in circuit
                 if device.within[-1:] == ("vco",) and device.path.endswith("." + local[0].lower())]
        if len(found) != 1:
            raise MeasureError(f"the whole circuit holds {len(found)} copies of the vco's {local[0]}, not one")
        devices[key] = found[0]
    tail_device = devices["tail"]
    centre_tap = tail_device.drain if tail[1].lower() == "ct" else tail_device.source

    code, vtune, _ = trim.trim(carrier.trim_measure(), carrier.TARGET_HZ, tolerance_hz=carrier.TRIM_TOLERANCE)
    f0, amplitude, means = transient(code, vtune, list(devices.values()))
    kv, runs = tuning_gain(code, vtune)
    kvbp, gate_runs = tail_gate_gain(code, vtune, vco, tail)
    slope, tap_runs = centre_tap_gain(code, vtune, centre_tap)
    resistance = line_resistance(carrier.bench(code, vtune))
    freq, full, passive, onoise, bias, gate_density = small_signal(folder, f0, kelvin, code, vtune, tail_device.gate)
    parts = {key: (local[5], local[6], {terminal: means[getattr(devices[key], name)]
                                        for terminal, name in zip("dgsb", ("drain", "gate", "source", "bulk"))})
             for key, local in (("tail", tail), ("switch", switch))}
    current_density = drain_noise(kelvin, parts)

    tank = loaded_tank(full, passive)
    resonant, rp, q = resonance(freq, tank)
    factor = noise_factor(freq, onoise, passive, resonant, kelvin)
    # The tank part is Leeson's form with F from the cut tank's .noise near the carrier and Q and Rp
    # from the AC sweeps. The VTUNE source reaches both varactor gates alike, so its noise at the
    # offset acts through the whole Kv. Each bias resistor reaches its own gate alone and acts
    # through Kv/2, and the two add in power. The tail gate's noise acts through Kvbp, which holds
    # the whole path through the tail current and the centre tap, so the centre tap adds only the
    # tail's and the enable switch's own current noise.
    tank_part = leeson(f0, q, amplitude, rp, factor, kelvin)
    line_part = tuning_line(kv, resistance, kelvin)
    bias_part = bias_resistors_line(kv, [density for _, _, _, density in bias])
    gate_part = tail_gate_line(kvbp, gate_density)
    tap_part = tail_current_line(slope, [current_density["tail"], current_density["switch"]])
    estimate = combine(tank_part, line_part, bias_part, gate_part, tap_part)

    print(f"* pn_est_dbchz is an estimate at {OFFSET / 1e6:g} MHz, not a periodic noise simulation: "
          f"Leeson's form for the tank and the active devices, plus the FM noise of the "
          f"{resistance / 1e3:g} kohm VTUNE source through Kv, of each varactor's bias resistor "
          f"through Kv/2, of the tail gate node through Kvbp and of the tail's and the enable switch's "
          f"own current noise through the centre tap's slope", flush=True)
    for instance, gate, ohms, density in bias:
        print(f"* bias resistor {instance} to {gate}: {ohms / 1e3:.4g} kohm, {math.sqrt(density) * 1e9:.4g} nV/rtHz", flush=True)
    print(f"* trim: code {code}, vtune {vtune:.4f} V; Kv from {runs[0][1] / 1e9:.4f} GHz at {runs[0][0]:.3f} V "
          f"and {runs[1][1] / 1e9:.4f} GHz at {runs[1][0]:.3f} V", flush=True)
    print(f"* Kvbp from {gate_runs[0][1] / 1e9:.4f} GHz at {gate_runs[0][0] * 1e3:+.0f} mV and "
          f"{gate_runs[1][1] / 1e9:.4f} GHz at {gate_runs[1][0] * 1e3:+.0f} mV on {tail[0]}'s gate; centre tap slope "
          f"from {tap_runs[0][1] / 1e9:.4f} GHz at {tap_runs[0][0] * 1e3:+.2f} mA and {tap_runs[1][1] / 1e9:.4f} GHz "
          f"at {tap_runs[1][0] * 1e3:+.2f} mA into {centre_tap}", flush=True)
    for (key, (_, _, volts)), local in zip(parts.items(), (tail, switch)):
        held = ", ".join(f"V{terminal} {value:.3f} V" for terminal, value in volts.items())
        print(f"* {key} {local[0]} alone at {held}: {math.sqrt(current_density[key]) * 1e12:.4g} pA/rtHz", flush=True)
    print(f"* small-signal tank resonance {resonant / 1e9:.4g} GHz, carrier {f0 / 1e9:.4g} GHz", flush=True)
    spice.figure("pn_est_dbchz", estimate)
    spice.figure("pn_leeson_dbchz", tank_part)
    spice.figure("pn_tune_dbchz", line_part)
    spice.figure("pn_bias_dbchz", bias_part)
    spice.figure("pn_tail_gate_dbchz", gate_part)
    spice.figure("pn_tail_current_dbchz", tap_part)
    spice.figure("pn_kvbp_ghz_v", kvbp / 1e9)
    spice.figure("pn_tail_gate_nv", math.sqrt(gate_density) * 1e9)
    spice.figure("pn_ct_slope_mhz_ma", slope / 1e9)
    spice.figure("pn_tail_noise_pa", math.sqrt(current_density["tail"]) * 1e12)
    spice.figure("pn_switch_noise_pa", math.sqrt(current_density["switch"]) * 1e12)
    spice.figure("pn_kv_ghz_v", kv / 1e9)
    spice.figure("pn_rtune_kohm", resistance / 1e3)
    spice.figure("code", code)
    spice.figure("vtune_v", vtune)
    spice.figure("pn_f0_ghz", f0 / 1e9)
    spice.figure("pn_q", q)
    spice.figure("pn_rp_ohm", rp)
    spice.figure("pn_amp_v", amplitude)
    spice.figure("pn_factor", factor)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, trim.TrimError, spice.SimulationError, netlist.NetlistError) as error:
        print(f"pn: {error}", file=sys.stderr)
        sys.exit(1)
