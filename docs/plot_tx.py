"""Plot the output-stage waveforms of one tx run: python3 docs/plot_tx.py RUN_FOLDER PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import carrier
import measure

folder, picture = Path(sys.argv[1]), Path(sys.argv[2])
waves = measure.read_wrdata(folder / "tx.txt", list(carrier.SAVED))
time = waves["time"]
window = time >= time[-1] - 0.2e-9

figure, axes = plt.subplots(figsize=(7, 3.6))
for name, label in (("drain", "switch drain"), ("swg", "switch gate"), ("rfout", "RFOUT (50 ohm)")):
    axes.plot((time[window] - time[window][0]) * 1e12, waves[name][window], label=label)
axes.set_xlabel("time (ps)")
axes.set_ylabel("voltage (V)")
axes.set_title(f"tx at {folder.name}, schematic")
axes.grid(True, alpha=0.3)
axes.legend(loc="upper right", fontsize=8)
figure.tight_layout()
figure.savefig(picture, dpi=80)
