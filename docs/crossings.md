# Crossings

CI runs the four corners of the specification (tt, ss_hot, ss_cold and ff_cold). Before the corners
count as closed, the shortest bench of each block also runs once at the crossings that the
specification's ranges allow: slow transistors at both temperature ends with the top supplies,
fast transistors hot at the low supplies, slow transistors with best-case passives and fast ones
with worst-case passives, and the two skewed processes. The oscillator is covered by start and
tune, the buffer and output stage by stab, and the whole chain with the match by tx.

| Corner | Transistors | VDD (V) | VDDPA (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| ss_cold_top | ss | 1.32 | 0.38 | -40 | wcs |
| ss_hot_top | ss | 1.32 | 0.38 | 105 | wcs |
| ff_hot_low | ff | 1.08 | 0.34 | 105 | bcs |
| ss_best_passives | ss | 1.08 | 0.34 | 105 | bcs |
| ff_worst_passives | ff | 1.32 | 0.38 | -40 | wcs |
| sf | sf | 1.2 | 0.36 | 27 | typical |
| fs | fs | 1.2 | 0.36 | 27 | typical |

This record was made by `make crossings` on revision a22f63c, which runs
`signoff sim benches/sweeps.toml start stab tune tx --corner NAME --samples 0` for each crossing.
Every row of the sign-off configuration whose bench ran is judged at each crossing, including
rows that CI holds at one corner only (total DC power at tt, peak drain voltage and device stress
at ff_cold), so those read as information there. A row that could not be measured counts as missed,
and stretch rows are listed but not counted. The band code is the one that tune chose, which must
not sit at either end of the bank (0 or 7), so that the trim keeps a step in hand. A code at an end
counts as one more miss. The core and the oscillator are their extracted layouts, and the match and
the inductors are schematic, which is why signoff's status reads "on the schematic".

| Crossing | Band code | Binding rows met | Missed or not measured |
|---|---|---|---|
| ss_cold_top | 1 | 20 | 2 |
| ss_hot_top | 1 | 22 | 0 |
| ff_hot_low | 6 | 22 | 0 |
| ss_best_passives | 7 (bank end) | 19 | 4 |
| ff_worst_passives | 0 (bank end) | 21 | 2 |
| sf | 3 | 22 | 0 |
| fs | 3 | 22 | 0 |

## ss_cold_top

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 5.2614 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.144 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.144 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 5.2614 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 38.92 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.783 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.698 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.92215 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 36.52 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.5508 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.2454 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.76718 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 38.92 % | met on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.5387 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.5387 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.5795 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.5795 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.6161 V | missed on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.6161 V | missed on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0022 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0198 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 1 | met on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.38457 GHz | met on the schematic |

What the benches printed:

```
tx ss_cold_top: code=1, vtune_v=0.67127, f_ghz=24.144, tank_amplitude_v=1.2855, tank_peak_v=1.4798, pout_dbm=5.2614, eff_pct=38.92, pdc_mw=36.52, pdc_core_mw=27.891, pdc_pa_mw=8.6291, vd_peak_v=0.92215, vgs_peak_v=1.4134, vgs_trough_v=0.18591, vgd_peak_v=1.3531, vbuf_peak_v=2.0771, gate_swing_v=0.61376, ibuf_ma=16.375, pdc_osc_mw=5.1946, pdc_buf_mw=21.615, pdc_bias_mw=1.0813, loss_feed_mw=1.3689, loss_series_mw=0.63668, loss_trap_mw=0.17799, loss_neut_mw=1.2184, neut_from_drain_mw=0.5996, loss_supply_mw=0.092574, loss_switch_mw=2.3948, h2_dbc=-38.984, h3_dbc=-40.416, vgs_max_v=1.4121 and 9 more
tune ss_cold_top: code=1, fmin_ghz=23.783, fmax_ghz=24.698, tune_gain_ghz_v=-0.76257, band_step_ghz=0.3305, range_margin_ghz=0.38457, vgs_max_v=1.5414, vgd_max_v=1.5574, vds_max_v=1.5574, vgb_max_v=1.5795, vdb_max_v=2.1163, vsb_max_v=1.5795, stress_max_v=1.5795
stab ss_cold_top: k_buffer_min=2.5508, k_buffer_ghz=14.3, mu_buffer_min=1.0022, mu_buffer_ghz=1, k_output_min=1.2454, k_output_ghz=31.25, mu_output_min=1.0198, mu_output_ghz=1, k_output_noln_min=0.60021, k_output_noln_ghz=24.25, mu_output_noln_min=0.51024, mu_output_noln_ghz=28.25, k_min=1.2454, s12_output_db=-25.39, s12_output_noln_db=-16.298, s12_null_ghz=24.744, s21_buffer_db=-0.60253, s21_output_db=6.8622, match_r_ohm=18.205, match_l_ph=90.805
start ss_cold_top: code=1, vtune_v=0.67127, f_ghz=24.26, amplitude_v=1.2626, t90_ns=0.76718, tank_peak_v=1.6161, vgs_max_v=1.4544, vgd_max_v=1.5948, vds_max_v=1.5948, vgb_max_v=1.6161, vdb_max_v=1.4156, vsb_max_v=1.6161, stress_max_v=1.6161
```

## ss_hot_top

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.2965 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.154 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.154 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.2965 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 32.229 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.854 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.737 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.8454 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 35.149 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.8853 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.5402 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.3358 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 32.229 % | met on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.4643 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4643 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.5079 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.5079 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.5016 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.5016 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0023 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.02 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 1 | met on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.35116 GHz | met on the schematic |

What the benches printed:

```
tx ss_hot_top: code=1, vtune_v=0.64917, f_ghz=24.154, tank_amplitude_v=1.1448, tank_peak_v=1.4415, pout_dbm=4.2965, eff_pct=32.229, pdc_mw=35.149, pdc_core_mw=26.805, pdc_pa_mw=8.3446, vd_peak_v=0.8454, vgs_peak_v=1.264, vgs_trough_v=0.30674, vgd_peak_v=1.1757, vbuf_peak_v=1.9105, gate_swing_v=0.47862, ibuf_ma=15.68, pdc_osc_mw=4.9607, pdc_buf_mw=20.697, pdc_bias_mw=1.1467, loss_feed_mw=1.1955, loss_series_mw=0.51025, loss_trap_mw=0.14241, loss_neut_mw=0.82858, neut_from_drain_mw=0.44479, loss_supply_mw=0.080888, loss_switch_mw=3.2814, h2_dbc=-39.468, h3_dbc=-46.647, vgs_max_v=1.3548 and 9 more
tune ss_hot_top: code=1, fmin_ghz=23.854, fmax_ghz=24.737, tune_gain_ghz_v=-0.73587, band_step_ghz=0.33188, range_margin_ghz=0.35116, vgs_max_v=1.5079, vgd_max_v=1.5079, vds_max_v=1.472, vgb_max_v=1.5079, vdb_max_v=1.9375, vsb_max_v=1.5011, stress_max_v=1.5079
stab ss_hot_top: k_buffer_min=2.8853, k_buffer_ghz=14.55, mu_buffer_min=1.0023, mu_buffer_ghz=1, k_output_min=1.5402, k_output_ghz=31.65, mu_output_min=1.02, mu_output_ghz=1, k_output_noln_min=0.77157, k_output_noln_ghz=25.2, mu_output_noln_min=0.71827, mu_output_noln_ghz=27.35, k_min=1.5402, s12_output_db=-25.667, s12_output_noln_db=-15.867, s12_null_ghz=24.915, s21_buffer_db=-1.7085, s21_output_db=5.0459, match_r_ohm=18.195, match_l_ph=90.77
start ss_hot_top: code=1, vtune_v=0.64917, f_ghz=24.258, amplitude_v=1.1282, t90_ns=1.3358, tank_peak_v=1.5016, vgs_max_v=1.3727, vgd_max_v=1.4731, vds_max_v=1.4731, vgb_max_v=1.5016, vdb_max_v=1.3742, vsb_max_v=1.5016, stress_max_v=1.5016
```

## ff_hot_low

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 2.1026 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.151 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.151 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 2.1026 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 24.213 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.725 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.502 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.73115 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 27.289 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.4805 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.5277 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.2798 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 24.213 % | missed on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.2079 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3368 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.4167 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4034 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.2338 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3639 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0019 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.014 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 6 | met on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.38417 GHz | met on the schematic |

What the benches printed:

```
tx ff_hot_low: code=6, vtune_v=0.3812, f_ghz=24.151, tank_amplitude_v=0.90416, tank_peak_v=1.1977, pout_dbm=2.1026, eff_pct=24.213, pdc_mw=27.289, pdc_core_mw=20.587, pdc_pa_mw=6.702, vd_peak_v=0.73115, vgs_peak_v=0.9905, vgs_trough_v=0.36527, vgd_peak_v=0.89982, vbuf_peak_v=1.4981, gate_swing_v=0.31261, ibuf_ma=14.675, pdc_osc_mw=3.7319, pdc_buf_mw=15.849, pdc_bias_mw=1.0059, loss_feed_mw=0.92473, loss_series_mw=0.2267, loss_trap_mw=0.052468, loss_neut_mw=0.47396, neut_from_drain_mw=0.31944, loss_supply_mw=0.062656, loss_switch_mw=3.4932, h2_dbc=-35.949, h3_dbc=-59.338, vgs_max_v=1.1017 and 9 more
tune ff_hot_low: code=6, fmin_ghz=23.725, fmax_ghz=24.502, tune_gain_ghz_v=-0.64775, band_step_ghz=0.19312, range_margin_ghz=0.38417, vgs_max_v=1.4167, vgd_max_v=1.4167, vds_max_v=1.1952, vgb_max_v=1.4167, vdb_max_v=1.5208, vsb_max_v=1.2259, stress_max_v=1.4167
stab ff_hot_low: k_buffer_min=2.4805, k_buffer_ghz=15.45, mu_buffer_min=1.0019, mu_buffer_ghz=1, k_output_min=1.5277, k_output_ghz=32.45, mu_output_min=1.014, mu_output_ghz=1, k_output_noln_min=0.90802, k_output_noln_ghz=26.3, mu_output_noln_min=0.90299, mu_output_noln_ghz=26.6, k_min=1.5277, s12_output_db=-26.198, s12_output_noln_db=-16.418, s12_null_ghz=23.32, s21_buffer_db=-2.7318, s21_output_db=4.0729, match_r_ohm=22.445, match_l_ph=98.681
start ff_hot_low: code=6, vtune_v=0.3812, f_ghz=24.24, amplitude_v=0.89926, t90_ns=1.2798, tank_peak_v=1.2338, vgs_max_v=1.1192, vgd_max_v=1.2037, vds_max_v=1.2037, vgb_max_v=1.2338, vdb_max_v=1.1205, vsb_max_v=1.2338, stress_max_v=1.2338
```

## ss_best_passives

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 1.9025 dBm | missed on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.196 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.196 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 1.9025 dBm | missed on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 25.63 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.679 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.488 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.70807 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 25.047 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.8771 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.3744 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 2.7422 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 25.63 % | missed on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.3082 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3364 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.4158 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4056 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.3247 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3742 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0021 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0142 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 7 | missed on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.36214 GHz | met on the schematic |

What the benches printed:

```
tx ss_best_passives: code=7, vtune_v=0.41915, f_ghz=24.196, tank_amplitude_v=0.89837, tank_peak_v=1.3082, pout_dbm=1.9025, eff_pct=25.63, pdc_mw=25.047, pdc_core_mw=19, pdc_pa_mw=6.0464, vd_peak_v=0.70807, vgs_peak_v=1.0517, vgs_trough_v=0.45465, vgd_peak_v=0.9616, vbuf_peak_v=1.4692, gate_swing_v=0.29851, ibuf_ma=13.302, pdc_osc_mw=3.6983, pdc_buf_mw=14.366, pdc_bias_mw=0.93616, loss_feed_mw=0.79761, loss_series_mw=0.21579, loss_trap_mw=0.049679, loss_neut_mw=0.43815, neut_from_drain_mw=0.25221, loss_supply_mw=0.054032, loss_switch_mw=3.1274, h2_dbc=-37.65, h3_dbc=-51.724, vgs_max_v=1.1025 and 9 more
tune ss_best_passives: code=7, fmin_ghz=23.679, fmax_ghz=24.488, tune_gain_ghz_v=-0.67372, band_step_ghz=0.24632, range_margin_ghz=0.36214, vgs_max_v=1.4158, vgd_max_v=1.4158, vds_max_v=1.292, vgb_max_v=1.4158, vdb_max_v=1.4808, vsb_max_v=1.3292, stress_max_v=1.4158
stab ss_best_passives: k_buffer_min=2.8771, k_buffer_ghz=15.65, mu_buffer_min=1.0021, mu_buffer_ghz=1, k_output_min=1.3744, k_output_ghz=32.8, mu_output_min=1.0142, mu_output_ghz=1, k_output_noln_min=0.78761, k_output_noln_ghz=26, mu_output_noln_min=0.77874, mu_output_noln_ghz=26.7, k_min=1.3744, s12_output_db=-25.314, s12_output_noln_db=-15.303, s12_null_ghz=24.846, s21_buffer_db=-3.199, s21_output_db=4.5064, match_r_ohm=22.445, match_l_ph=98.681
start ss_best_passives: code=7, vtune_v=0.41915, f_ghz=24.258, amplitude_v=0.91715, t90_ns=2.7422, tank_peak_v=1.3247, vgs_max_v=1.1364, vgd_max_v=1.2883, vds_max_v=1.2883, vgb_max_v=1.3247, vdb_max_v=1.1324, vsb_max_v=1.3247, stress_max_v=1.3247
```

## ff_worst_passives

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 5.1815 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.141 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.141 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 5.1815 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 37.654 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.831 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.752 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.91851 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 37.947 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.3229 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.3265 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.50342 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 37.654 % | met on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.3843 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3843 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.5108 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.5108 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.5173 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.5173 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0021 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0195 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 0 | missed on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.40308 GHz | met on the schematic |

What the benches printed:

```
tx ff_worst_passives: code=0, vtune_v=0.63485, f_ghz=24.141, tank_amplitude_v=1.1892, tank_peak_v=1.3518, pout_dbm=5.1815, eff_pct=37.654, pdc_mw=37.947, pdc_core_mw=29.19, pdc_pa_mw=8.7566, vd_peak_v=0.91851, vgs_peak_v=1.2783, vgs_trough_v=0.18242, vgd_peak_v=1.2109, vbuf_peak_v=2.0128, gate_swing_v=0.54795, ibuf_ma=17.408, pdc_osc_mw=4.9986, pdc_buf_mw=22.978, pdc_bias_mw=1.2134, loss_feed_mw=1.3803, loss_series_mw=0.6263, loss_trap_mw=0.17575, loss_neut_mw=1.059, neut_from_drain_mw=0.64785, loss_supply_mw=0.093341, loss_switch_mw=2.5358, h2_dbc=-38.637, h3_dbc=-43.111, vgs_max_v=1.3223 and 9 more
tune ff_worst_passives: code=0, fmin_ghz=23.831, fmax_ghz=24.752, tune_gain_ghz_v=-0.76785, band_step_ghz=0.31834, range_margin_ghz=0.40308, vgs_max_v=1.5108, vgd_max_v=1.5108, vds_max_v=1.3991, vgb_max_v=1.5108, vdb_max_v=2.0427, vsb_max_v=1.4166, stress_max_v=1.5108
stab ff_worst_passives: k_buffer_min=2.3229, k_buffer_ghz=14.15, mu_buffer_min=1.0021, mu_buffer_ghz=1, k_output_min=1.3265, k_output_ghz=30.8, mu_output_min=1.0195, mu_output_ghz=1, k_output_noln_min=0.66903, k_output_noln_ghz=24.25, mu_output_noln_min=0.61004, mu_output_noln_ghz=27.25, k_min=1.3265, s12_output_db=-25.599, s12_output_noln_db=-17.216, s12_null_ghz=23.164, s21_buffer_db=-0.8104, s21_output_db=6.6108, match_r_ohm=18.205, match_l_ph=90.805
start ff_worst_passives: code=0, vtune_v=0.63485, f_ghz=24.298, amplitude_v=1.1611, t90_ns=0.50342, tank_peak_v=1.5173, vgs_max_v=1.3857, vgd_max_v=1.4997, vds_max_v=1.4997, vgb_max_v=1.5173, vdb_max_v=1.3755, vsb_max_v=1.5173, stress_max_v=1.5173
```

## sf

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.1621 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.146 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.146 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.1621 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 36.338 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.8 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.657 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.84767 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 30.88 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.5475 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.3238 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.99709 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 36.338 % | met on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.4272 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3942 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.4898 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4788 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.4698 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4606 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0021 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0169 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 3 | met on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.37779 GHz | met on the schematic |

What the benches printed:

```
tx sf: code=3, vtune_v=0.60892, f_ghz=24.146, tank_amplitude_v=1.1468, tank_peak_v=1.3885, pout_dbm=4.1621, eff_pct=36.338, pdc_mw=30.88, pdc_core_mw=23.704, pdc_pa_mw=7.1755, vd_peak_v=0.84767, vgs_peak_v=1.2518, vgs_trough_v=0.28429, vgd_peak_v=1.1849, vbuf_peak_v=1.8153, gate_swing_v=0.48378, ibuf_ma=15.124, pdc_osc_mw=4.5119, pdc_buf_mw=18.148, pdc_bias_mw=1.0437, loss_feed_mw=1.0991, loss_series_mw=0.42224, loss_trap_mw=0.10838, loss_neut_mw=0.87714, neut_from_drain_mw=0.52087, loss_supply_mw=0.074372, loss_switch_mw=2.3431, h2_dbc=-44.253, h3_dbc=-45.517, vgs_max_v=1.2525 and 9 more
tune sf: code=3, fmin_ghz=23.8, fmax_ghz=24.657, tune_gain_ghz_v=-0.71345, band_step_ghz=0.27836, range_margin_ghz=0.37779, vgs_max_v=1.4898, vgd_max_v=1.4898, vds_max_v=1.4318, vgb_max_v=1.4898, vdb_max_v=1.8471, vsb_max_v=1.4595, stress_max_v=1.4898
stab sf: k_buffer_min=2.5475, k_buffer_ghz=14.85, mu_buffer_min=1.0021, mu_buffer_ghz=1, k_output_min=1.3238, k_output_ghz=31.85, mu_output_min=1.0169, mu_output_ghz=1, k_output_noln_min=0.69995, k_output_noln_ghz=25.1, mu_output_noln_min=0.66992, mu_output_noln_ghz=27.3, k_min=1.3238, s12_output_db=-25.706, s12_output_noln_db=-16.285, s12_null_ghz=24.369, s21_buffer_db=-1.5295, s21_output_db=6.0325, match_r_ohm=20.156, match_l_ph=95.715
start sf: code=3, vtune_v=0.60892, f_ghz=24.24, amplitude_v=1.1269, t90_ns=0.99709, tank_peak_v=1.4698, vgs_max_v=1.2774, vgd_max_v=1.4429, vds_max_v=1.4429, vgb_max_v=1.4698, vdb_max_v=1.2724, vsb_max_v=1.4698, stress_max_v=1.4698
```

## fs

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.0407 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.148 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.148 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.0407 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 35.649 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.699 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.565 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.84091 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 31.332 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.3971 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.3158 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.85387 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 35.649 % | met on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.3344 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3425 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.4726 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4605 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.4008 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3966 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.002 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0168 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 3 | met on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.39113 GHz | met on the schematic |

What the benches printed:

```
tx fs: code=3, vtune_v=0.46495, f_ghz=24.148, tank_amplitude_v=1.0835, tank_peak_v=1.3046, pout_dbm=4.0407, eff_pct=35.649, pdc_mw=31.332, pdc_core_mw=24.219, pdc_pa_mw=7.1124, vd_peak_v=0.84091, vgs_peak_v=1.1702, vgs_trough_v=0.24983, vgd_peak_v=1.0991, vbuf_peak_v=1.7907, gate_swing_v=0.46019, ibuf_ma=15.643, pdc_osc_mw=4.3944, pdc_buf_mw=18.771, pdc_bias_mw=1.0534, loss_feed_mw=1.074, loss_series_mw=0.41078, loss_trap_mw=0.10559, loss_neut_mw=0.81946, neut_from_drain_mw=0.4893, loss_supply_mw=0.072678, loss_switch_mw=2.4245, h2_dbc=-44.228, h3_dbc=-45.713, vgs_max_v=1.2263 and 9 more
tune fs: code=3, fmin_ghz=23.699, fmax_ghz=24.565, tune_gain_ghz_v=-0.7217, band_step_ghz=0.2749, range_margin_ghz=0.39113, vgs_max_v=1.4726, vgd_max_v=1.4726, vds_max_v=1.3357, vgb_max_v=1.4726, vdb_max_v=1.8267, vsb_max_v=1.36, stress_max_v=1.4726
stab fs: k_buffer_min=2.3971, k_buffer_ghz=14.75, mu_buffer_min=1.002, mu_buffer_ghz=1, k_output_min=1.3158, k_output_ghz=31.7, mu_output_min=1.0168, mu_output_ghz=1, k_output_noln_min=0.71037, k_output_noln_ghz=25.1, mu_output_noln_min=0.68102, mu_output_noln_ghz=27.15, k_min=1.3158, s12_output_db=-25.698, s12_output_noln_db=-16.374, s12_null_ghz=23.853, s21_buffer_db=-1.4212, s21_output_db=5.8707, match_r_ohm=20.156, match_l_ph=95.715
start fs: code=3, vtune_v=0.46495, f_ghz=24.261, amplitude_v=1.0797, t90_ns=0.85387, tank_peak_v=1.4008, vgs_max_v=1.2575, vgd_max_v=1.3769, vds_max_v=1.3769, vgb_max_v=1.4008, vdb_max_v=1.2542, vsb_max_v=1.4008, stress_max_v=1.4008
```
