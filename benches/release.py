"""Output-stage release: supply currents after EN_PA falls, and the carrier step at EN_PA."""


import numpy as np

import carrier
import measure
import spice
import trim

# EN_PA falls once the carrier has settled
EDGE = 4e-9
AFTER = (10e-9, 30e-9)
STOP = EDGE + 32e-9
# currents are averaged over whole carrier periods around each instant
WINDOW = 0.5e-9
BUFFER_FLOOR = 1e-3


def mean_around(time, value, at, window=WINDOW):
    """Mean of value over window centred on at; the samples must cover it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise measure.MeasureError(f"time and value arrays differ in shape or are too short ({time.shape} and {value.shape})")
    start, stop = at - window / 2, at + window / 2
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"no samples from {start:.4g} s to {stop:.4g} s to average over")
    return measure.average(time, value, start, stop)


def release_figures(time, buffer, supply, edge=EDGE, after=AFTER):
    """Buffer and VDD currents in mA before the EN_PA edge and at each delay after it.

    buffer is the current into the buffer's load inductor and supply the current out of the VDD
    source, both positive when drawn. The percentages are of the buffer's current before the edge.
    """
    on = mean_around(time, buffer, edge - WINDOW)
    if not on > BUFFER_FLOOR:
        raise measure.MeasureError(f"the buffer draws {on * 1e3:.3g} mA before EN_PA falls, so it never ran")
    figures = {"ibuf_on_ma": 1e3 * on, "idd_on_ma": 1e3 * mean_around(time, supply, edge - WINDOW)}
    for delay in after:
        label = f"{delay * 1e9:.0f}ns"
        current = mean_around(time, buffer, edge + delay)
        figures[f"ibuf_{label}_ma"] = 1e3 * current
        figures[f"ibuf_{label}_pct"] = 100 * current / on
        figures[f"idd_{label}_ma"] = 1e3 * mean_around(time, supply, edge + delay)
    return figures


def carrier_step(high_hz, low_hz):
    """The carrier's move when EN_PA rises, in MHz, and its size."""
    if not (high_hz > 0 and low_hz > 0):
        raise measure.MeasureError(f"carriers of {high_hz} and {low_hz} Hz give no step")
    step = (high_hz - low_hz) / 1e6
    return {"f_pa_high_ghz": high_hz / 1e9, "f_pa_low_ghz": low_hz / 1e9, "step_mhz": step, "step_abs_mhz": abs(step)}


def held_carrier(code, vtune, en_pa, name, step=carrier.STEP):
    """Carrier of a run like the trim's, with EN_PA held as given."""
    waves = carrier.transient(name, carrier.bench(code, vtune, en_pa=en_pa), carrier.TRIM_STOP, step)
    hertz, _ = measure.carrier(waves["time"], waves["tankp"] - waves["tankn"], carrier.TRIM_SETTLE, carrier.FLOOR_V)
    return hertz


def release():
    code, vtune, trimmed = trim.trim(carrier.trim_measure(carrier.STEP), carrier.TARGET_HZ,
                                     tolerance_hz=carrier.TRIM_TOLERANCE)
    spice.figure("code", code)
    spice.figure("vtune_v", vtune)

    # EN_PA falls with EN_OSC held high
    falling = f"pwl(0 {{vsupply}} {EDGE:.4g} {{vsupply}} {EDGE + 20e-12:.4g} 0)"
    waves = carrier.transient("release", carrier.bench(code, vtune, en_pa=falling), STOP, carrier.STEP)
    for name, value in release_figures(waves["time"], waves["ibuf"], -waves["idd"]).items():
        spice.figure(name, value)

    # carrier with EN_PA low and high, code and VTUNE held
    # The trim's last run already holds both enables high at this code and VTUNE, so its
    # carrier is the one with EN_PA high, and the run with EN_PA low takes the trim's step.
    low = held_carrier(code, vtune, "dc 0", "carrier_pa_low", carrier.STEP)
    for name, value in carrier_step(trimmed, low).items():
        spice.figure(name, value)


if __name__ == "__main__":
    spice.main("release", release, measure.MeasureError, trim.TrimError)
