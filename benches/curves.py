"""Tuning curves of every band code at one corner, for the datasheet (make curves)."""

import sys
from concurrent.futures import ThreadPoolExecutor

import carrier
import measure
import spice

CODES = range(8)
VTUNES = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
# two ngspice runs at a time, one thread each
WORKERS = 2


def name(code, vtune):
    return f"f_c{code}_v{round(vtune * 1000):04d}_ghz"


def main():
    points = [(code, vtune) for code in CODES for vtune in VTUNES]

    def run(point):
        code, vtune = point
        hertz, _ = carrier.frequency(code, vtune, f"curve_{code}_{round(vtune * 1000):04d}")
        return point, hertz

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(pool.map(run, points))
    for code, vtune in points:
        spice.figure(name(code, vtune), found[(code, vtune)] / 1e9)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"curves: {error}")
