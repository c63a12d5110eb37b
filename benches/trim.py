"""Band code and VTUNE search against a measure(code, vtune) -> Hz callback."""

import math


class TrimError(Exception):
    pass


CHANNEL_HZ = 200e6


def cached(measure):
    if getattr(measure, "cached", False):
        return measure
    results = {}

    def lookup(code, vtune):
        key = (code, float(vtune))
        if key not in results:
            results[key] = measure(code, vtune)
        return results[key]

    lookup.cached = True
    return lookup


def span(measure, code, low=0.0, high=1.2):
    """Lowest and highest frequency of one code over VTUNE low to high.

    Each code tunes monotonically, so its two ends bound it. The sign of the tuning gain
    does not matter.
    """
    ends = measure(code, low), measure(code, high)
    if not all(math.isfinite(end) and end > 0 for end in ends):
        raise TrimError(f"code {code} gave {ends[0]} Hz at {low} V and {ends[1]} Hz at {high} V")
    return min(ends), max(ends)


def margin(fmin, fmax, target_hz, channel_hz=CHANNEL_HZ):
    """How far a code's range reaches past both edges of the channel around the target."""
    return min(target_hz - channel_hz / 2 - fmin, fmax - (target_hz + channel_hz / 2))


def pick_code(measure, target_hz, codes=8, low=0.0, high=1.2, channel_hz=CHANNEL_HZ):
    """The band code with the most margin to both channel edges, and that margin in Hz.

    The margin of a code is the smaller of two distances, one that grows with the code and
    one that shrinks, because frequency falls with code. So it peaks where the middle of the
    code's range crosses the target. A bisection finds that crossing, and the codes on both
    sides of it are measured too: at most log2(codes) + 2 codes of two runs each.
    """
    measure = cached(measure)
    spans = {}

    def at(code):
        if code not in spans:
            spans[code] = span(measure, code, low, high)
        return spans[code]

    def middle(code):
        fmin, fmax = at(code)
        return (fmin + fmax) / 2

    # last code whose range is centred at or above the target
    first, last = 0, codes - 1
    while first < last:
        mid = (first + last + 1) // 2
        if middle(mid) >= target_hz:
            first = mid
        else:
            last = mid - 1

    # both neighbours, also to check that the curve really falls around the answer
    for code in (first - 1, first, first + 1):
        if 0 <= code < codes:
            at(code)
    measured = sorted(spans)
    for lower, higher in zip(measured, measured[1:]):
        if not middle(lower) > middle(higher):
            raise TrimError(f"frequency does not fall with band code: code {lower} spans "
                            f"{at(lower)[0] / 1e9:.4f} to {at(lower)[1] / 1e9:.4f} GHz, code {higher} spans "
                            f"{at(higher)[0] / 1e9:.4f} to {at(higher)[1] / 1e9:.4f} GHz")

    top, bottom = at(0) if 0 in spans else None, at(codes - 1) if codes - 1 in spans else None
    if top is not None and target_hz > top[1]:
        raise TrimError(f"target {target_hz / 1e9:.4f} GHz is above code 0, which reaches {top[1] / 1e9:.4f} GHz")
    if bottom is not None and target_hz < bottom[0]:
        raise TrimError(f"target {target_hz / 1e9:.4f} GHz is below code {codes - 1}, "
                        f"which reaches {bottom[0] / 1e9:.4f} GHz")

    best = max((code for code in (first, first + 1) if code < codes),
               key=lambda code: margin(*at(code), target_hz, channel_hz))
    return best, margin(*at(best), target_hz, channel_hz)


def band_step(measure, code, codes=8, low=0.0, high=1.2):
    """Distance in Hz between the middles of the code's range and of the next code down.

    Code 0 has none below it, so it takes the step to code 1 instead.
    """
    measure = cached(measure)
    other = code - 1 if code > 0 else code + 1
    if not 0 <= other < codes:
        raise TrimError(f"code {code} has no neighbour among {codes} codes")

    def middle(which):
        fmin, fmax = span(measure, which, low, high)
        return (fmin + fmax) / 2

    step = abs(middle(other) - middle(code))
    if step == 0:
        raise TrimError(f"codes {code} and {other} tune over the same range")
    return step


def tune_vtune(measure, code, target_hz, low=0.0, high=1.2, tolerance_hz=3e6, max_calls=8, inner=None):
    """VTUNE that brings the code onto the target, by regula falsi inside a bracket.

    inner is a VTUNE already measured for this code (free through the cache); the bracket
    then starts from whichever half holds the target. max_calls counts the two ends.
    """
    points = [(low, measure(code, low)), (high, measure(code, high))]
    (a, fa), (b, fb) = points
    if not min(fa, fb) - tolerance_hz <= target_hz <= max(fa, fb) + tolerance_hz:
        raise TrimError(f"code {code} spans {min(fa, fb) / 1e9:.4f} to {max(fa, fb) / 1e9:.4f} GHz "
                        f"over vtune {low} to {high} V, target {target_hz / 1e9:.4f} GHz is outside")

    def error(point):
        return abs(point[1] - target_hz)

    if inner is not None and min(a, b) < inner < max(a, b):
        middle = (inner, measure(code, inner))
        points.append(middle)
        if (middle[1] - target_hz) * (fa - target_hz) > 0:
            a, fa = middle
        else:
            b, fb = middle

    # Illinois regula falsi: the C-V curve bends, so plain regula falsi creeps in from one side
    kept = 0
    while min(error(point) for point in points) > tolerance_hz and len(points) < max_calls:
        x = (a * (fb - target_hz) - b * (fa - target_hz)) / ((fb - target_hz) - (fa - target_hz))
        if not min(a, b) < x < max(a, b):
            x = (a + b) / 2
        fx = measure(code, x)
        points.append((x, fx))
        if (fx - target_hz) * (fb - target_hz) > 0:
            b, fb = x, fx
            if kept == -1:
                fa = target_hz + (fa - target_hz) / 2
            kept = -1
        else:
            a, fa = x, fx
            if kept == 1:
                fb = target_hz + (fb - target_hz) / 2
            kept = 1

    vtune, frequency = min(points, key=error)
    if error((vtune, frequency)) > 10 * tolerance_hz:
        raise TrimError(f"code {code} is still {(frequency - target_hz) / 1e6:+.1f} MHz off the target "
                        f"after {len(points)} runs (best vtune {vtune:.4f} V)")
    return vtune, frequency


def trim(measure, target_hz, codes=8, low=0.0, high=1.2, tolerance_hz=3e6, max_calls=8, channel_hz=CHANNEL_HZ):
    """Band code, VTUNE and the frequency reached for the target.

    The code is the one with the most margin to the channel edges. Its two ends come from
    the cache, so the VTUNE search adds at most max_calls - 2 runs.
    """
    measure = cached(measure)
    code, _ = pick_code(measure, target_hz, codes, low, high, channel_hz)
    return (code, *tune_vtune(measure, code, target_hz, low, high, tolerance_hz, max_calls))
