"""Measurements on sampled transient waveforms (time and value as numpy arrays)."""

import math
from pathlib import Path

import numpy as np


# The kit's 1.6 V VDB and VSB also stand on its 3.3 V devices, so they are no junction
# rating: those two are printed and not held.
STRESS_TERMINALS = ("vgs", "vgd", "vds", "vgb", "vdb", "vsb")
HELD_TERMINALS = ("vgs", "vgd", "vds", "vgb")


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file with one (time, value) column pair per name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    columns = 2 * len(names)

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path} line {number} has {len(fields)} columns, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} has a non-numeric entry: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number} has a non-finite entry: {line.strip()}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} is empty")

    table = np.array(rows)
    time = table[:, 0]
    for column in range(2, columns, 2):
        if not np.allclose(table[:, column], time, rtol=1e-9, atol=0.0):
            raise MeasureError(f"{path} column {column + 1} is not the same time axis as column 1")

    # ngspice writes a breakpoint time twice, so exact repeats are dropped and the first kept
    step = np.diff(time)
    if np.any(step < 0):
        line = int(np.argmax(step < 0)) + 2
        raise MeasureError(f"{path} time goes backwards at data row {line}")
    keep = np.concatenate(([True], step > 0))
    table = table[keep]
    if len(table) < 2:
        raise MeasureError(f"{path} has fewer than 2 time points")

    result = {"time": table[:, 0]}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1]
    return result


def _window(t, v, start, stop=None, ends=False):
    """The samples between start and stop, with interpolated end points if asked."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError(f"time and value arrays differ in shape ({t.shape} and {v.shape})")
    if len(t) < 2:
        raise MeasureError("fewer than 2 samples")
    start = max(start, t[0])
    stop = t[-1] if stop is None else min(stop, t[-1])
    if not stop > start:
        raise MeasureError(f"empty window from {start:.4g} s to {stop:.4g} s (data {t[0]:.4g} s to {t[-1]:.4g} s)")

    if not ends:
        inside = (t >= start) & (t <= stop)
        if not np.any(inside):
            raise MeasureError(f"no samples from {start:.4g} s to {stop:.4g} s")
        return t[inside], v[inside]

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def rising_crossings(t, v, start=0.0):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    before, after = v[rising], v[rising + 1]
    times = t[rising] - before * (t[rising + 1] - t[rising]) / (after - before)
    return times[times >= start]


def carrier(t, v, start, floor, min_crossings=40):
    """Frequency and amplitude of the differential tank voltage after start."""
    times, values = _window(t, v, start)
    amplitude = (values.max() - values.min()) / 2
    if amplitude < floor:
        raise MeasureError(f"dead tank: amplitude {amplitude:.3g} V is under {floor:.3g} V")

    crossings = rising_crossings(t, v, start)
    if len(crossings) < min_crossings:
        raise MeasureError(f"too few crossings: {len(crossings)} after {start:.4g} s, need {min_crossings}")
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    return frequency, amplitude


def fundamental(t, v, frequency, start, stop=None, order=1):
    """Complex peak amplitude at order times frequency, over whole periods of frequency, phase
    referred to t = 0 (a cosine gives a real result)."""
    t = np.asarray(t, dtype=float)
    period = 1.0 / frequency
    start = max(start, t[0])
    stop = t[-1] if stop is None else min(stop, t[-1])
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 4:
        raise MeasureError(f"only {max(periods, 0)} whole periods of {frequency:.4g} Hz fit between {start:.4g} s and {stop:.4g} s, need 4")

    # ngspice steps are uneven, so resample on a uniform grid before the integral
    points = 128 * order * periods
    grid = stop - periods * period + np.arange(points) * (periods * period / points)
    samples = np.interp(grid, t, np.asarray(v, dtype=float))
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * order * frequency * grid))


def harmonic(t, v, frequency, order, start, stop=None):
    """Complex peak amplitude at order times frequency, over whole periods of the fundamental."""
    if order < 1 or int(order) != order:
        raise MeasureError(f"harmonic order {order} is not a positive whole number")
    return fundamental(t, v, frequency, start, stop, order=int(order))


def average(t, v, start, stop=None):
    times, values = _window(t, v, start, stop, ends=True)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def peak(t, v, start, stop=None):
    return float(_window(t, v, start, stop)[1].max())


def trough(t, v, start, stop=None):
    return float(_window(t, v, start, stop)[1].min())


def power_dbm(amplitude_v, resistance_ohm):
    if not resistance_ohm > 0:
        raise MeasureError(f"load resistance {resistance_ohm} ohm is not positive")
    amplitude = abs(amplitude_v)
    if amplitude == 0:
        raise MeasureError("zero amplitude has no power in dBm")
    return 10.0 * math.log10(amplitude**2 / (2.0 * resistance_ohm) / 1e-3)


def envelope(t, v, frequency, start=0.0):
    """Mid time and half peak-to-peak of each whole period after start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    period = 1.0 / frequency
    start = max(start, t[0])
    count = math.floor((t[-1] - start) / period + 1e-9)
    if count < 1:
        raise MeasureError(f"no whole period of {frequency:.4g} Hz after {start:.4g} s")

    edges = start + np.arange(count + 1) * period
    edges[-1] = min(edges[-1], t[-1])
    edge_values = np.interp(edges, t, v)
    first = np.searchsorted(t, edges, side="right")
    times = (edges[:-1] + edges[1:]) / 2
    amplitudes = np.empty(count)
    for k in range(count):
        inside = v[first[k]:first[k + 1]]
        values = np.concatenate((inside, edge_values[k:k + 2]))
        amplitudes[k] = (values.max() - values.min()) / 2
    return times, amplitudes


def startup_time(t, v, frequency, edge, settle, floor):
    """Seconds from edge until the envelope first reaches 90 % of its settled value."""
    times, amplitudes = envelope(t, v, frequency, start=edge)
    settled = times >= np.asarray(t, dtype=float)[-1] - settle
    if not np.any(settled):
        raise MeasureError(f"no whole period in the last {settle:.4g} s to settle on")
    final = amplitudes[settled].mean()
    if final < floor:
        raise MeasureError(f"dead oscillator: final amplitude {final:.3g} V is under {floor:.3g} V")
    if amplitudes[0] > 0.1 * final:
        raise MeasureError(f"already running at the edge: {amplitudes[0]:.3g} V of a final {final:.3g} V")

    level = 0.9 * final
    above = np.nonzero(amplitudes >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"envelope never reaches 90 % of the final {final:.3g} V")
    k = above[0]
    fraction = (level - amplitudes[k - 1]) / (amplitudes[k] - amplitudes[k - 1])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]) - edge)


def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames: time, then the named vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    if header != ["time"] + list(names):
        raise MeasureError(f"{path} has the columns {' '.join(header[:4])} ..., not time and the {len(names)} vectors asked for")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} holds a row that is not {len(header)} numbers: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} needs at least 2 rows of {len(header)} numbers, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} time goes backwards")
    return {"time": table[:, 0], **{name: table[:, index + 1] for index, name in enumerate(names)}}


def device_stress(nodes, devices, ground="0"):
    """Largest |Vgs|, |Vgd|, |Vds|, |Vgb|, |Vdb| and |Vsb| over the devices, each with the device that has it.

    nodes maps a node name to its sampled voltage, devices are (name, drain, gate, source, bulk).
    """
    if not devices:
        raise MeasureError("no devices to take the stress of")

    def voltage(node):
        if node == ground:
            return 0.0
        if node not in nodes:
            raise MeasureError(f"node {node} was not saved")
        return np.asarray(nodes[node], dtype=float)

    worst = {key: (-1.0, None) for key in STRESS_TERMINALS}
    for name, drain, gate, source, bulk in devices:
        d, g, s, b = voltage(drain), voltage(gate), voltage(source), voltage(bulk)
        differences = {"vgs": g - s, "vgd": g - d, "vds": d - s, "vgb": g - b, "vdb": d - b, "vsb": s - b}
        for key, difference in differences.items():
            value = float(np.max(np.abs(difference)))
            if value > worst[key][0]:
                worst[key] = (value, name)
    return worst
