"""Datasheet plots from bench run folders: python3 docs/plots.py tuning|pull|s12 FOLDER PNG LABEL."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import carrier  # noqa: E402
import curves  # noqa: E402
import spice  # noqa: E402


def printed(folder):
    log = folder / "command.log"
    if not log.is_file():
        sys.exit(f"plots: no command.log in {folder}")
    return log.read_text()


def tuning(folder, axes):
    text = printed(folder)
    for code in curves.CODES:
        names = [curves.name(code, vtune) for vtune in curves.VTUNES]
        found = spice.values(text, names)
        axes.plot(curves.VTUNES, [found[name] for name in names], marker="o", markersize=3, label=f"code {code}")
    axes.axhspan(24.05, 24.25, color="grey", alpha=0.2, label="channel")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("carrier (GHz)")
    axes.legend(fontsize=7, ncol=2)


def pull(folder, axes):
    text = printed(folder)
    degrees = list(carrier.PULL_LINES)
    with_ln = spice.values(text, [f"shift_{value}_mhz" for value in degrees])
    without = spice.values(text, [f"shift_noln_{value}_mhz" for value in degrees])
    # the reflection phase of each load, from the bench's own AC run of it
    angles = spice.values(text, [f"gamma_p{value}_deg" for value in degrees])
    phases = [angles[f"gamma_p{value}_deg"] % 360 for value in degrees]
    order = np.argsort(phases)
    for figures, key, label in ((with_ln, "shift_{}_mhz", "with L_n"), (without, "shift_noln_{}_mhz", "L_n removed")):
        axes.plot(np.array(phases)[order], np.array([figures[key.format(value)] for value in degrees])[order],
                  marker="o", label=label)
    axes.axhline(10, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-10, color="grey", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("load reflection phase (degrees), 2:1 VSWR")
    axes.set_ylabel("carrier shift (MHz)")
    axes.legend(fontsize=8)


def s12(folder, axes):
    import skrf

    for name, label in (("stab_output", "with L_n"), ("stab_output_noln", "L_n removed")):
        path = folder / f"{name}.s2p"
        if not path.is_file():
            sys.exit(f"plots: no {path}")
        network = skrf.Network(str(path))
        axes.plot(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, 0, 1]) + 1e-15), label=label)
    axes.axvline(24.15, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S12 of the output stage (dB)")
    axes.legend(fontsize=8)


KINDS = {"tuning": tuning, "pull": pull, "s12": s12}

if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] not in KINDS:
        sys.exit(__doc__)
    kind, folder, picture, label = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    KINDS[kind](folder, axes)
    corner = folder.name
    axes.set_title(f"{kind} at {corner}, {label}", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)
    print(f"wrote {picture}")
