"""Plot the output-stage waveforms of one tx run: python3 docs/plot_tx.py RUN_FOLDER PNG LABEL."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import carrier
import measure

if len(sys.argv) != 4:
    sys.exit(__doc__)
folder, picture, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
waves = measure.read_wrdata(folder / "tx.txt", list(carrier.SAVED))
time = waves["time"]
window = time >= time[-1] - 0.2e-9

figure, axes = plt.subplots(figsize=(7, 3.6))
for name, legend in (("drain", "switch drain"), ("swg", "switch gate"), ("rfout", "RFOUT (50 ohm)")):
    axes.plot((time[window] - time[window][0]) * 1e12, waves[name][window], label=legend)
axes.set_xlabel("time (ps)")
axes.set_ylabel("voltage (V)")
axes.set_title(f"tx at {folder.name}, {label}", fontsize=9)
axes.grid(True, alpha=0.3)
axes.legend(loc="upper right", fontsize=8)
figure.tight_layout()
figure.savefig(picture, dpi=80)
