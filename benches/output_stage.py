"""Class E output stage: the ideal finite-feed solution and the periodic solution of the measured switch."""

import math

import numpy as np


class StageError(Exception):
    pass


# ---- ideal switch ----

def _off_interval(unknowns, feed, points):
    """Drain voltage and feed current while the ideal switch is open, 0 <= theta <= pi.

    Units are normalized to the supply, the load resistance and the carrier (V = R = omega = 1).
    The load current is amplitude * sin(theta + phase), and the shunt capacitance and the feed
    inductance ring together at q = 1 / sqrt(feed * shunt) times the carrier.
    """
    shunt, amplitude, phase, start = unknowns
    q = 1 / math.sqrt(feed * shunt)
    forced = -amplitude / (shunt * (q * q - 1))
    cosine = -1 - forced * math.cos(phase)
    sine = ((start - amplitude * math.sin(phase)) / shunt + forced * math.sin(phase)) / q
    theta = np.linspace(0, math.pi, points)
    voltage = 1 + cosine * np.cos(q * theta) + sine * np.sin(q * theta) + forced * np.cos(theta + phase)
    slope = q * (sine * np.cos(q * theta) - cosine * np.sin(q * theta)) - forced * np.sin(theta + phase)
    return theta, voltage, shunt * slope + amplitude * np.sin(theta + phase)


def _ideal_residual(x, feed, points):
    """Zero-voltage and zero-slope switching, a periodic feed current, and the load's fundamental."""
    if feed is None:
        feed, reactance, rest = x[0], 0.0, x[1:]
    else:
        reactance, rest = x[0], x[1:]
    shunt, amplitude, phase, start = rest
    if not (feed > 0 and shunt > 0) or feed * shunt == 1:
        raise StageError(f"no finite-feed solution through feed {feed:.4g} and shunt {shunt:.4g}")
    theta, voltage, current = _off_interval(rest, feed, points)
    closing = current[-1] + math.pi / feed
    in_phase = np.trapezoid(voltage * np.sin(theta + phase), theta) / math.pi
    quadrature = np.trapezoid(voltage * np.cos(theta + phase), theta) / math.pi
    return np.array([
        voltage[-1],
        (current[-1] - amplitude * math.sin(math.pi + phase)) / shunt,
        closing - start,
        in_phase - amplitude,
        quadrature - reactance * amplitude,
    ])


def ideal_class_e(feed=None, points=4001):
    """Constants of the class E stage with an ideal switch at 50% duty, normalized to V, R and omega.

    The switch opens at theta = 0 and closes at pi. The load draws a sine, and the feed current
    ramps by V / (omega L) while the switch is closed. Five conditions fix the stage: drain
    voltage and its slope both zero as the switch closes, a feed current that repeats each
    period, and a drain fundamental of R I in phase with the load current and X I in quadrature.
    Newton's method solves them from a rough start.

    With feed None the feed inductance is the one that leaves no excess reactance X in the load
    (the parallel-circuit finite-feed stage), otherwise it is held at feed = omega L / R.
    Returns power (P R / V^2), feed (omega L / R), shunt (omega C R), reactance (X / R),
    switch_loss (P_loss R / (P R_on), the mean square of the switch current over P, for a small
    R_on), dc (I_dc R / V) and peak (drain peak / V).
    """
    if feed is None:
        x = np.array([0.7, 0.7, 1.6, 0.3, 4.0])
    else:
        if not feed > 0:
            raise StageError(f"feed reactance {feed} is not positive")
        x = np.array([1.0, 0.2, 1.0, -0.5, 0.6])

    for _ in range(60):
        residual = _ideal_residual(x, feed, points)
        if np.max(np.abs(residual)) < 1e-11:
            break
        jacobian = np.empty((5, 5))
        for column in range(5):
            nudged = x.copy()
            nudged[column] += 1e-7
            jacobian[:, column] = (_ideal_residual(nudged, feed, points) - residual) / 1e-7
        step = np.linalg.solve(jacobian, -residual)
        x = x + step * min(1.0, 0.3 / np.max(np.abs(step)))
    else:
        raise StageError("the ideal class E solution did not converge")

    inductance = x[0] if feed is None else feed
    shunt, amplitude, phase, start = x[1:]
    theta, voltage, current = _off_interval(x[1:], inductance, points)
    closed = np.linspace(math.pi, 2 * math.pi, points)
    feed_closed = current[-1] + (closed - math.pi) / inductance
    switch = feed_closed - amplitude * np.sin(closed + phase)
    power = amplitude ** 2 / 2
    dc = (np.trapezoid(current, theta) + np.trapezoid(feed_closed, closed)) / (2 * math.pi)
    return {
        "power": power,
        "feed": inductance,
        "shunt": shunt,
        "reactance": 0.0 if feed is None else x[0],
        "switch_loss": np.trapezoid(switch ** 2, closed) / (2 * math.pi) / power,
        "dc": dc,
        "peak": float(voltage.max()),
    }


# ---- measured switch ----

class Channel:
    """Drain current of the switch over a grid of gate and drain voltages, from a DC sweep.

    Between grid points the current is interpolated bilinearly; outside the grid it is held at
    the edge, so the grid must cover the swing of both terminals.
    """

    def __init__(self, gate_v, drain_v, current_a):
        self.gate = np.asarray(gate_v, dtype=float)
        self.drain = np.asarray(drain_v, dtype=float)
        self.current = np.asarray(current_a, dtype=float)
        for label, axis in (("gate", self.gate), ("drain", self.drain)):
            if axis.ndim != 1 or len(axis) < 2:
                raise StageError(f"the {label} axis needs at least 2 points")
            steps = np.diff(axis)
            if not np.all(steps > 0) or not np.allclose(steps, steps[0], rtol=1e-6):
                raise StageError(f"the {label} axis is not evenly rising")
        if self.current.shape != (len(self.gate), len(self.drain)):
            raise StageError(f"the current table is {self.current.shape}, expected {(len(self.gate), len(self.drain))}")
        if not np.all(np.isfinite(self.current)):
            raise StageError("the current table holds a value that is not finite")

    def covers(self, gate_v, drain_v):
        """Whether both swings stay inside the grid."""
        return (self.gate[0] <= np.min(gate_v) and np.max(gate_v) <= self.gate[-1]
                and self.drain[0] <= np.min(drain_v) and np.max(drain_v) <= self.drain[-1])

    def conductance(self, gate_v, drain_v):
        """Small-signal drain conductance, across one grid step either side of drain_v."""
        step = self.drain[1] - self.drain[0]
        return (self(gate_v, drain_v + step) - self(gate_v, drain_v - step)) / (2 * step)

    def __call__(self, gate_v, drain_v):
        def position(axis, values):
            place = np.clip((values - axis[0]) / (axis[1] - axis[0]), 0, len(axis) - 1)
            index = np.minimum(place.astype(int), len(axis) - 2)
            return index, place - index

        row, across = position(self.gate, np.asarray(gate_v, dtype=float))
        column, along = position(self.drain, np.asarray(drain_v, dtype=float))
        table = self.current
        return ((1 - across) * (1 - along) * table[row, column] + across * (1 - along) * table[row + 1, column]
                + (1 - across) * along * table[row, column + 1] + across * along * table[row + 1, column + 1])


def periodic_solution(channel, admittances, supply_v, feed_ohm, gate_mean_v, gate_amplitude_v, samples=256):
    """Drain voltage of the stage in periodic steady state, by harmonic balance.

    The switch's channel carries channel(gate, drain) with the gate at gate_mean + gate_amplitude
    cos(theta). Everything else at the drain is linear: admittances[n - 1] to ground at the n-th
    harmonic, and the supply behind feed_ohm at DC. Returns the DC level, the complex drain
    voltage of each harmonic (peak, phase against the gate's peak), the supply current and the
    sampled waveform.
    """
    admittances = np.asarray(admittances, dtype=complex)
    count = len(admittances)
    if count < 1 or not np.all(np.isfinite(admittances)):
        raise StageError("the drain network needs a finite admittance at each harmonic")
    if not feed_ohm > 0 or not supply_v > 0:
        raise StageError(f"no periodic solution with a supply of {supply_v} V behind {feed_ohm} ohm")
    if samples < 4 * count:
        raise StageError(f"{samples} samples cannot hold {count} harmonics")

    theta = 2 * math.pi * np.arange(samples) / samples
    gate = gate_mean_v + gate_amplitude_v * np.cos(theta)
    phasors = np.exp(1j * np.outer(np.arange(1, count + 1), theta))

    def waveform(x):
        return x[0] + (( x[1:count + 1] + 1j * x[count + 1:])[:, None] * phasors).real.sum(axis=0)

    def residual(x):
        drain = waveform(x)
        current = channel(gate, drain)
        harmonics = 2 * (phasors.conj() * current).mean(axis=1)
        balance = admittances * (x[1:count + 1] + 1j * x[count + 1:]) + harmonics
        return np.concatenate([[(supply_v - x[0]) / feed_ohm - current.mean()], balance.real, balance.imag])

    # start from the drain swinging against the gate about the supply
    x = np.zeros(2 * count + 1)
    x[0] = supply_v
    x[1] = -supply_v
    for _ in range(100):
        error = residual(x)
        if np.max(np.abs(error)) < 1e-12:
            break
        jacobian = np.empty((len(x), len(x)))
        for column in range(len(x)):
            nudged = x.copy()
            nudged[column] += 1e-7
            jacobian[:, column] = (residual(nudged) - error) / 1e-7
        step = np.linalg.solve(jacobian, -error)
        x = x + step * min(1.0, 0.2 / np.max(np.abs(step)))
    else:
        raise StageError("the periodic solution did not converge")

    drain = waveform(x)
    if not channel.covers(gate, drain):
        raise StageError(f"the swing (gate {gate.min():.3g} to {gate.max():.3g} V, drain {drain.min():.3g} to "
                         f"{drain.max():.3g} V) leaves the switch's table")
    return {
        "dc_v": float(x[0]),
        "harmonics_v": x[1:count + 1] + 1j * x[count + 1:],
        "supply_a": float((supply_v - x[0]) / feed_ohm),
        "theta": theta,
        "drain_v": drain,
    }
