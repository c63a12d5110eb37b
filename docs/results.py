"""The README's results table and the datasheet's tables by block, from the folders of one `signoff run signoff/hak24e.toml`."""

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

# the datasheet's tables, in the same form
POWER = [
    ("Oscillator (mW)", "", "tx", "pdc_osc_mw", "{:.2f}", None),
    ("Buffer (mW)", "", "tx", "pdc_buf_mw", "{:.2f}", None),
    ("Bias and enable inverters (mW)", "", "tx", "pdc_bias_mw", "{:.2f}", None),
    ("Output stage, from VDDPA (mW)", "", "tx", "pdc_pa_mw", "{:.2f}", None),
    ("Total (mW)", "at most 45 at tt", "tx", "pdc_mw", "{:.2f}", None),
    ("Port, fundamental (mW)", "", "tx", "pout_dbm", "milliwatts", None),
    ("Switch, by balance (mW)", "", "tx", "loss_switch_mw", "{:.2f}", None),
    ("DC feed inductor (mW)", "", "tx", "loss_feed_mw", "{:.2f}", None),
    ("Series arm (mW)", "", "tx", "loss_series_mw", "{:.2f}", None),
    ("Trap inductor (mW)", "", "tx", "loss_trap_mw", "{:.3f}", None),
    ("Neutralization branch, drain's share (mW)", "", "tx", "neut_from_drain_mw", "{:.2f}", None),
    ("Neutralization branch, whole loss (mW)", "", "tx", "loss_neut_mw", "{:.2f}", None),
    ("Bench supply resistor, 0.1 ohm (mW)", "", "tx", "loss_supply_mw", "{:.3f}", None),
    ("Drain efficiency (%)", "at least 20", "tx", "eff_pct", "{:.1f}", None),
]
NOISE = [
    ("Leeson's part, tank and active devices (dBc/Hz)", "", "pn", "pn_leeson_dbchz", "{:.1f}", None),
    ("Tuning line through Kv (dBc/Hz)", "", "pn", "pn_tune_dbchz", "{:.1f}", None),
    ("Varactor bias resistors (dBc/Hz)", "", "pn", "pn_bias_dbchz", "{:.1f}", None),
    ("Tail gate through Kvbp (dBc/Hz)", "", "pn", "pn_tail_gate_dbchz", "{:.1f}", None),
    ("Tail and enable switch current at CT (dBc/Hz)", "", "pn", "pn_tail_current_dbchz", "{:.1f}", None),
    ("Sum, the estimate (dBc/Hz)", "at most -105", "pn", "pn_est_dbchz", "{:.1f}", None),
    ("Excess noise factor F", "", "pn", "pn_factor", "{:.2f}", None),
    ("Loaded tank Q", "", "pn", "pn_q", "{:.2f}", None),
    ("Differential tank amplitude (V)", "", "pn", "pn_amp_v", "{:.2f}", None),
    ("Kv (GHz/V)", "", "pn", "pn_kv_ghz_v", "{:.2f}", None),
    ("Kvbp, tail gate (GHz/V)", "", "pn", "pn_kvbp_ghz_v", "{:.2f}", None),
    ("Tail gate noise at 10 MHz (nV/rtHz)", "", "pn", "pn_tail_gate_nv", "{:.1f}", None),
]
PULL = [(f"Shift, line of {degrees} degrees, with L_n (MHz)", "at most 10", "pull", f"shift_{degrees}_mhz", "{:.2f}", None)
        for degrees in (0, 45, 90, 135)] + \
    [(f"Shift, line of {degrees} degrees, L_n removed (MHz)", "control", "pull", f"shift_noln_{degrees}_mhz", "{:.2f}", None)
     for degrees in (0, 45, 90, 135)] + [
    ("Largest with L_n (MHz)", "at most 10", "pull", "shift_mhz", "{:.2f}", None),
    ("Largest with L_n removed (MHz)", "control", "pull", "shift_noln_mhz", "{:.2f}", None),
    ("Floor, the 50 ohm run repeated (MHz)", "", "pull", "floor_mhz", "{:.3f}", None),
]
CARRIER = [
    ("Supply pushing (MHz/V)", "", "tx", "push_mhz_v", "{:.0f}", None),
    ("H2 / H3 at the port (dBc)", "", "tx", "h2_dbc", "harmonics", None),
    ("Start-up to 90% amplitude (ns)", "at most 5", "start", "t90_ns", "{:.2f}", None),
    ("Switch gate swing, half peak to peak (V)", "", "tx", "gate_swing_v", "{:.2f}", None),
    ("Buffer current (mA)", "", "tx", "ibuf_ma", "{:.1f}", None),
    ("S12 of the output stage at 24.15 GHz, with L_n (dB)", "", "stab", "s12_output_db", "{:.1f}", None),
    ("S12 of the output stage at 24.15 GHz, L_n removed (dB)", "", "stab", "s12_output_noln_db", "{:.1f}", None),
    ("S12 null of the output stage (GHz)", "", "stab", "s12_null_ghz", "{:.2f}", None),
    ("Tuning gain at the trim code (GHz/V)", "", "tune", "tune_gain_ghz_v", "{:.2f}", None),
    ("Band step at the trim code (GHz)", "", "tune", "band_step_ghz", "{:.3f}", None),
]
FINGERS = [
    ("Output power, six RF devices by finger (dBm)", "at least 2 at tt (own row)", "by_finger", "pout_dbm", "{:.2f}", None),
    ("Band code and VTUNE, by finger", "printed", "by_finger", "f_ghz", "carrier", None),
    ("Output power, merged, the model of record (dBm)", "at least 2", "tx", "pout_dbm", "{:.2f}", None),
]
MODEL = [
    ("Output power, whole circuit (dBm, extracted)", "", "model", "pout_ref_dbm", "{:.2f}", None),
    ("Output power, model (dBm, model)", "", "model", "pout_model_dbm", "{:.2f}", None),
    ("Model error at the corner (dB)", "at most 1", "model", "pout_err_db", "{:.2f}", None),
    ("Worst model error at the corner and at both ends of VDD and VDDPA (dB)", "at most 1 (own rows)", "model", "pout_err_worst_db", "{:.2f}", None),
    ("Worst model error off its fit set (dB)", "at most 1 (own row)", "model", "pout_err_offfit_worst_db", "{:.2f}", None),
    ("Carrier, model (GHz, model)", "", "model", "f_model_ghz", "{:.3f}", None),
    ("Drain efficiency, model (%, model)", "", "model", "eff_model_pct", "{:.1f}", None),
    ("Output power of the model from the block runs alone at code 3 and 0.6 V (dBm, model)", "at least 2 (own row)", "model_match", "pout_model_dbm", "{:.2f}", None),
]
TABLES = {"results": ROWS, "power": POWER, "noise": NOISE, "pull": PULL, "carrier": CARRIER, "fingers": FINGERS, "model": MODEL}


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
    needed = {"carrier": ("f_ghz", "code", "vtune_v"), "harmonics": ("h2_dbc", "h3_dbc")}.get(style, ())
    if any(name not in values for name in needed):
        return "not printed"
    if style == "carrier":
        return f"{values['f_ghz']:.3f} ({values['code']:.0f} / {values['vtune_v']:.2f} V)"
    if style == "milliwatts":
        return f"{10 ** (values['pout_dbm'] / 10):.2f}" if "pout_dbm" in values else "not printed"
    if style == "harmonics":
        return f"{values['h2_dbc']:.1f} / {values['h3_dbc']:.1f}"
    if figure not in values:
        return "not printed"
    return style.format(values[figure])


def main(run, table="results"):
    spec = Path(run) / "spec"
    if not spec.is_dir():
        sys.exit(f"results: {spec} is missing")
    if table not in TABLES:
        sys.exit(f"results: no table {table}; the tables are {', '.join(TABLES)}")
    lines = ["| Figure | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for label, limit, bench, figure, style, which in TABLES[table]:
        cells = []
        for corner in CORNERS:
            if which == "top":
                cells.append(cell(spec, bench, figure, style, TOP[corner]) if corner in TOP else "")
            else:
                cells.append(cell(spec, bench, figure, style, corner))
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hak24e", *sys.argv[2:3])
