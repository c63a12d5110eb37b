"""Band code and VTUNE search against a measure(code, vtune) -> Hz callback."""


class TrimError(Exception):
    pass


def _cached(measure):
    results = {}

    def lookup(code, vtune):
        key = (code, float(vtune))
        if key not in results:
            results[key] = measure(code, vtune)
        return results[key]

    return lookup


def pick_code(measure, target_hz, codes=8, vtune=0.6):
    """The band code whose frequency at vtune is nearest the target."""
    frequency = {}

    def at(code):
        if code not in frequency:
            frequency[code] = measure(code, vtune)
        return frequency[code]

    # highest code still at or above the target, since frequency falls with code
    low, high = 0, codes - 1
    while low < high:
        middle = (low + high + 1) // 2
        if at(middle) >= target_hz:
            low = middle
        else:
            high = middle - 1

    # neighbours also serve as a check that the curve really falls
    for code in (low - 1, low, low + 1):
        if 0 <= code < codes:
            at(code)
    measured = sorted(frequency)
    for lower, higher in zip(measured, measured[1:]):
        if frequency[lower] <= frequency[higher]:
            raise TrimError(f"frequency does not fall with band code: {frequency[lower] / 1e9:.4f} GHz at code {lower}, "
                            f"{frequency[higher] / 1e9:.4f} GHz at code {higher} (vtune {vtune} V)")

    if 0 in frequency and target_hz - frequency[0] > 0.03 * target_hz:
        raise TrimError(f"target {target_hz / 1e9:.4f} GHz is above code 0 ({frequency[0] / 1e9:.4f} GHz) by more than 3 %")
    last = codes - 1
    if last in frequency and frequency[last] - target_hz > 0.03 * target_hz:
        raise TrimError(f"target {target_hz / 1e9:.4f} GHz is below code {last} ({frequency[last] / 1e9:.4f} GHz) by more than 3 %")

    best = min(frequency, key=lambda code: abs(frequency[code] - target_hz))
    return best, frequency[best]


def tune_vtune(measure, code, target_hz, low=0.0, high=1.2, tolerance_hz=3e6, max_calls=8, inner=None):
    """VTUNE that brings the code onto the target, by regula falsi inside a bracket.

    inner is a VTUNE already measured for this code (free through the cache); the bracket
    then starts from whichever half holds the target.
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


def trim(measure, target_hz, codes=8, vtune=0.6, low=0.0, high=1.2, tolerance_hz=3e6, max_calls=8):
    """Band code, VTUNE and the frequency reached for the target."""
    measure = _cached(measure)
    code, _ = pick_code(measure, target_hz, codes, vtune)

    def covers(candidate):
        ends = measure(candidate, low), measure(candidate, high)
        return min(ends) - tolerance_hz <= target_hz <= max(ends) + tolerance_hz

    if covers(code):
        return (code, *tune_vtune(measure, code, target_hz, low, high, tolerance_hz, max_calls, vtune))

    # frequency falls with code, so a target above the range needs the lower code
    above = target_hz > max(measure(code, low), measure(code, high))
    neighbour = code - 1 if above else code + 1
    if 0 <= neighbour < codes and covers(neighbour):
        return (neighbour, *tune_vtune(measure, neighbour, target_hz, low, high, tolerance_hz, max_calls))

    spans = []
    for candidate in (code, neighbour):
        if 0 <= candidate < codes:
            ends = measure(candidate, low), measure(candidate, high)
            spans.append(f"code {candidate} spans {min(ends) / 1e9:.4f} to {max(ends) / 1e9:.4f} GHz")
    raise TrimError(f"no band code covers {target_hz / 1e9:.4f} GHz: " + ", ".join(spans))
