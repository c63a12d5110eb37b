"""The README's results table, from the folders of one `signoff run signoff/hak24e.toml`."""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TOP = {"ss_hot": "ss_hot vdd=1.32 vddpa=0.38", "ss_cold": "ss_cold vdd=1.32 vddpa=0.38"}

# label, limit, bench, figure, format, corners (None: all)
ROWS = [
    ("Carrier (GHz), code / VTUNE from the trim search", "24.05 to 24.25", "tx", "f_ghz", "carrier", None),
    ("Output power (dBm)", "at least 2", "tx", "pout_dbm", "{:.2f}", None),
    ("Drain efficiency (%)", "at least 20 (30 at tt, stretch)", "tx", "eff_pct", "{:.1f}", None),
    ("Peak switch drain voltage (V)", "at most 1.4 at ff_cold", "tx", "vd_peak_v", "{:.2f}", None),
    ("Total DC power (mW)", "at most 45 at tt", "tx", "pdc_mw", "{:.1f}", None),
    ("Differential tank amplitude (V)", "printed", "tx", "tank_amplitude_v", "{:.2f}", None),
    ("Lowest carrier over VTUNE 0 to 1.2 V (GHz)", "at most 24.05", "tune", "fmin_ghz", "{:.3f}", None),
    ("Highest carrier over VTUNE 0 to 1.2 V (GHz)", "at least 24.25", "tune", "fmax_ghz", "{:.3f}", None),
    ("Tune code's range less a band step and the channel (GHz)", "at least 0 (own row)", "tune", "range_margin_ghz", "{:.3f}", None),
    ("Shift into 2:1 VSWR (MHz), largest of four phases", "at most 10", "pull", "shift_mhz", "{:.2f}", None),
    ("Same shift with L_n removed (MHz), control", "printed", "pull", "shift_noln_mhz", "{:.2f}", None),
    ("Phase noise at 10 MHz, estimate (dBc/Hz)", "at most -105 (-112 at tt, stretch)", "pn", "pn_est_dbchz", "{:.1f}", None),
    ("Least K of the buffer, 1 to 40 GHz", "above 1", "stab", "k_buffer_min", "{:.2f}", None),
    ("Least K of the output stage, 1 to 40 GHz", "above 1", "stab", "k_output_min", "{:.2f}", None),
    ("Least mu of the output stage, 1 to 40 GHz", "above 1 (own row)", "stab", "mu_output_min", "{:.3f}", None),
    ("S12 null of the output stage near f0 (GHz)", "printed", "stab", "s12_null_ghz", "{:.1f}", None),
    ("Start-up to 90% amplitude (ns)", "at most 5", "start", "t90_ns", "{:.2f}", None),
    ("Model output power error (dB, model)", "at most 1", "model", "pout_err_db", "{:.2f}", None),
    ("Largest model error off its fit set (dB, model)", "at most 1 (own row)", "model", "pout_err_offfit_worst_db", "{:.2f}", None),
    ("Largest held stress of any MOS, 50 ohm (V)", "at most 1.6 (own rows)", "tx", "stress_max_v", "{:.3f}", None),
    ("Same at 1.32 V and 0.38 V (V)", "at most 1.6 (own rows)", "tx", "stress_max_v", "{:.3f}", "top"),
    ("Largest held stress over the 2:1 loads (V)", "at most 1.6 (own rows)", "pull", "stress_max_v", "{:.3f}", None),
    ("Largest held stress at VTUNE 0 and 1.2 V (V)", "at most 1.6 (own rows)", "tune", "stress_max_v", "{:.3f}", None),
    ("Same at 1.32 V and 0.38 V (V)", "at most 1.6 (own rows)", "tune", "stress_max_v", "{:.3f}", "top"),
    ("Largest held stress over the EN_OSC edge (V)", "at most 1.6 (own rows)", "start", "stress_max_v", "{:.3f}", None),
    ("Same at 1.32 V and 0.38 V (V)", "at most 1.6 (own rows)", "start", "stress_max_v", "{:.3f}", "top"),
    ("Port power after the logic's sequence (dBm)", "at least 2 (own row)", "sequence", "pout_final_dbm", "{:.2f}", None),
    ("Leak before EN_PA, worse of two requests (dB)", "at least 30 (own row)", "sequence", "leak_db", "{:.1f}", None),
    ("H2 / H3 at the port (dBc)", "printed", "tx", "h2_dbc", "harmonics", None),
]


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def cell(spec, bench, figure, style, where):
    folder = spec / bench / where.replace(" ", "_").replace("=", "_")
    log = folder / "command.log"
    if not log.is_file():
        return "not run"
    values = figures(log)
    if style == "carrier":
        return f"{values['f_ghz']:.3f} ({values['code']:.0f} / {values['vtune_v']:.2f} V)"
    if style == "harmonics":
        return f"{values['h2_dbc']:.1f} / {values['h3_dbc']:.1f}"
    if figure not in values:
        return "not printed"
    return style.format(values[figure])


def main(run):
    spec = Path(run) / "spec"
    if not spec.is_dir():
        sys.exit(f"results: {spec} is missing")
    lines = ["| Figure | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for label, limit, bench, figure, style, which in ROWS:
        cells = []
        for corner in CORNERS:
            if which == "top":
                cells.append(cell(spec, bench, figure, style, TOP[corner]) if corner in TOP else "")
            else:
                cells.append(cell(spec, bench, figure, style, corner))
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hak24e")
