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

This record was made by `make crossings` on revision ea4d7c6, which runs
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
| ss_cold_top | 1 | 22 | 0 |
| ss_hot_top | 1 | 22 | 0 |
| ff_hot_low | 6 | 22 | 0 |
| ss_best_passives | 7 (bank end) | 19 | 4 |
| ff_worst_passives | 0 (bank end) | 21 | 2 |
| sf | 3 | 22 | 0 |
| fs | 3 | 22 | 0 |

## ss_cold_top

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 5.1656 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.144 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.144 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 5.1656 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 37.89 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.785 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.663 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.916 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 36.119 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.6298 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.4167 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.81729 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 37.89 % | met on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.5209 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.5209 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.559 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.559 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.5927 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.5927 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0022 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0203 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 1 | met on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.36136 GHz | met on the schematic |

What the benches printed:

```
tx ss_cold_top: code=1, vtune_v=0.65799, f_ghz=24.144, tank_amplitude_v=1.26, tank_peak_v=1.4624, pout_dbm=5.1656, eff_pct=37.89, pdc_mw=36.119, pdc_core_mw=27.449, pdc_pa_mw=8.6703, vd_peak_v=0.916, vgs_peak_v=1.4415, vgs_trough_v=0.1607, vgd_peak_v=1.3835, vbuf_peak_v=2.1124, gate_swing_v=0.64041, ibuf_ma=16.033, pdc_osc_mw=5.1992, pdc_buf_mw=21.163, pdc_bias_mw=1.0863, loss_feed_mw=1.3737, loss_series_mw=0.65369, loss_trap_mw=0.16832, loss_neut_mw=1.3746, neut_from_drain_mw=0.62065, loss_supply_mw=0.092896, loss_switch_mw=2.4759, h2_dbc=-39.136, h3_dbc=-39.989, vgs_max_v=1.4401 and 9 more
tune ss_cold_top: code=1, fmin_ghz=23.785, fmax_ghz=24.663, tune_gain_ghz_v=-0.73236, band_step_ghz=0.31747, range_margin_ghz=0.36136, vgs_max_v=1.5309, vgd_max_v=1.5363, vds_max_v=1.5363, vgb_max_v=1.559, vdb_max_v=2.1178, vsb_max_v=1.559, stress_max_v=1.559
stab ss_cold_top: k_buffer_min=2.6298, k_buffer_ghz=14.9, mu_buffer_min=1.0022, mu_buffer_ghz=1, k_output_min=1.4167, k_output_ghz=31.35, mu_output_min=1.0203, mu_output_ghz=1, k_output_noln_min=0.6583, k_output_noln_ghz=24.45, mu_output_noln_min=0.5839, mu_output_noln_ghz=27.35, k_min=1.4167, s12_output_db=-24.901, s12_output_noln_db=-15.907, s12_null_ghz=25.539, s21_buffer_db=-0.79935, s21_output_db=6.6004, match_r_ohm=18.429, match_l_ph=90.317
start ss_cold_top: code=1, vtune_v=0.65799, f_ghz=24.263, amplitude_v=1.23, t90_ns=0.81729, tank_peak_v=1.5927, vgs_max_v=1.4186, vgd_max_v=1.5701, vds_max_v=1.5701, vgb_max_v=1.5927, vdb_max_v=1.4017, vsb_max_v=1.5927, stress_max_v=1.5927
```

## ss_hot_top

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.2032 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.165 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.165 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.2032 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 31.567 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.846 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.698 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.83893 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 34.908 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.9762 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.7496 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.4656 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 31.567 % | met on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.4436 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4436 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.4961 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4961 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.4766 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4766 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0023 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0206 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 1 | met on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.33276 GHz | met on the schematic |

What the benches printed:

```
tx ss_hot_top: code=1, vtune_v=0.61945, f_ghz=24.165, tank_amplitude_v=1.114, tank_peak_v=1.4236, pout_dbm=4.2032, eff_pct=31.567, pdc_mw=34.908, pdc_core_mw=26.57, pdc_pa_mw=8.3385, vd_peak_v=0.83893, vgs_peak_v=1.28, vgs_trough_v=0.2908, vgd_peak_v=1.1948, vbuf_peak_v=1.9303, gate_swing_v=0.4946, ibuf_ma=15.495, pdc_osc_mw=4.9602, pdc_buf_mw=20.453, pdc_bias_mw=1.1564, loss_feed_mw=1.1921, loss_series_mw=0.52448, loss_trap_mw=0.13503, loss_neut_mw=0.92101, neut_from_drain_mw=0.46033, loss_supply_mw=0.080653, loss_switch_mw=3.3137, h2_dbc=-39.689, h3_dbc=-45.298, vgs_max_v=1.353 and 9 more
tune ss_hot_top: code=1, fmin_ghz=23.846, fmax_ghz=24.698, tune_gain_ghz_v=-0.71059, band_step_ghz=0.31995, range_margin_ghz=0.33276, vgs_max_v=1.4961, vgd_max_v=1.4961, vds_max_v=1.4479, vgb_max_v=1.4961, vdb_max_v=1.9299, vsb_max_v=1.4771, stress_max_v=1.4961
stab ss_hot_top: k_buffer_min=2.9762, k_buffer_ghz=15.15, mu_buffer_min=1.0023, mu_buffer_ghz=1, k_output_min=1.7496, k_output_ghz=31.7, mu_output_min=1.0206, mu_output_ghz=1, k_output_noln_min=0.84056, k_output_noln_ghz=25.35, mu_output_noln_min=0.80051, mu_output_noln_ghz=26.55, k_min=1.7496, s12_output_db=-25.031, s12_output_noln_db=-15.455, s12_null_ghz=25.706, s21_buffer_db=-1.9284, s21_output_db=4.755, match_r_ohm=18.42, match_l_ph=90.28
start ss_hot_top: code=1, vtune_v=0.61945, f_ghz=24.275, amplitude_v=1.0898, t90_ns=1.4656, tank_peak_v=1.4766, vgs_max_v=1.3727, vgd_max_v=1.4475, vds_max_v=1.4475, vgb_max_v=1.4766, vdb_max_v=1.3742, vsb_max_v=1.4766, stress_max_v=1.4766
```

## ff_hot_low

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 2.0803 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.151 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.151 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 2.0803 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 24.163 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.725 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.47 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.72183 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 27.117 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.5571 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.7028 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.3952 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 24.163 % | missed on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.1939 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.336 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.41 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3969 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.2149 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3639 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0019 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0145 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 6 | met on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.36018 GHz | met on the schematic |

What the benches printed:

```
tx ff_hot_low: code=6, vtune_v=0.3621, f_ghz=24.151, tank_amplitude_v=0.88053, tank_peak_v=1.1849, pout_dbm=2.0803, eff_pct=24.163, pdc_mw=27.117, pdc_core_mw=20.435, pdc_pa_mw=6.6816, vd_peak_v=0.72183, vgs_peak_v=0.99979, vgs_trough_v=0.3537, vgd_peak_v=0.91211, vbuf_peak_v=1.5096, gate_swing_v=0.32304, ibuf_ma=14.531, pdc_osc_mw=3.7338, pdc_buf_mw=15.693, pdc_bias_mw=1.0084, loss_feed_mw=0.91745, loss_series_mw=0.23989, loss_trap_mw=0.050539, loss_neut_mw=0.52419, neut_from_drain_mw=0.35389, loss_supply_mw=0.062161, loss_switch_mw=3.4432, h2_dbc=-36.682, h3_dbc=-54.536, vgs_max_v=1.1008 and 9 more
tune ff_hot_low: code=6, fmin_ghz=23.725, fmax_ghz=24.47, tune_gain_ghz_v=-0.62062, band_step_ghz=0.18456, range_margin_ghz=0.36018, vgs_max_v=1.41, vgd_max_v=1.41, vds_max_v=1.1787, vgb_max_v=1.41, vdb_max_v=1.5145, vsb_max_v=1.2097, stress_max_v=1.41
stab ff_hot_low: k_buffer_min=2.5571, k_buffer_ghz=16.1, mu_buffer_min=1.0019, mu_buffer_ghz=1, k_output_min=1.7028, k_output_ghz=32.55, mu_output_min=1.0145, mu_output_ghz=1, k_output_noln_min=0.98535, k_output_noln_ghz=26.55, mu_output_noln_min=0.98415, mu_output_noln_ghz=26.6, k_min=1.7028, s12_output_db=-26.357, s12_output_noln_db=-16.038, s12_null_ghz=23.991, s21_buffer_db=-2.8535, s21_output_db=3.8074, match_r_ohm=22.285, match_l_ph=99.468
start ff_hot_low: code=6, vtune_v=0.3621, f_ghz=24.249, amplitude_v=0.86855, t90_ns=1.3952, tank_peak_v=1.2149, vgs_max_v=1.1192, vgd_max_v=1.1844, vds_max_v=1.1844, vgb_max_v=1.2149, vdb_max_v=1.1205, vsb_max_v=1.2149, stress_max_v=1.2149
```

## ss_best_passives

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 1.7228 dBm | missed on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.206 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.206 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 1.7228 dBm | missed on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 24.289 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.672 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.442 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.69256 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 24.948 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.9625 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.545 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 3.0054 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 24.289 % | missed on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.2917 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3355 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.407 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3971 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.3038 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3742 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0021 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0146 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 7 | missed on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.33551 GHz | met on the schematic |

What the benches printed:

```
tx ss_best_passives: code=7, vtune_v=0.39042, f_ghz=24.206, tank_amplitude_v=0.86275, tank_peak_v=1.2917, pout_dbm=1.7228, eff_pct=24.289, pdc_mw=24.948, pdc_core_mw=18.826, pdc_pa_mw=6.1218, vd_peak_v=0.69256, vgs_peak_v=1.0481, vgs_trough_v=0.45687, vgd_peak_v=0.95914, vbuf_peak_v=1.463, gate_swing_v=0.29561, ibuf_ma=13.143, pdc_osc_mw=3.6927, pdc_buf_mw=14.194, pdc_bias_mw=0.93926, loss_feed_mw=0.79337, loss_series_mw=0.22053, loss_trap_mw=0.046157, loss_neut_mw=0.45092, neut_from_drain_mw=0.25141, loss_supply_mw=0.053742, loss_switch_mw=3.2697, h2_dbc=-38.501, h3_dbc=-48.899, vgs_max_v=1.1013 and 9 more
tune ss_best_passives: code=7, fmin_ghz=23.672, fmax_ghz=24.442, tune_gain_ghz_v=-0.64146, band_step_ghz=0.23424, range_margin_ghz=0.33551, vgs_max_v=1.407, vgd_max_v=1.407, vds_max_v=1.2725, vgb_max_v=1.407, vdb_max_v=1.4746, vsb_max_v=1.3093, stress_max_v=1.407
stab ss_best_passives: k_buffer_min=2.9625, k_buffer_ghz=16.3, mu_buffer_min=1.0021, mu_buffer_ghz=1, k_output_min=1.545, k_output_ghz=32.85, mu_output_min=1.0146, mu_output_ghz=1, k_output_noln_min=0.85603, k_output_noln_ghz=26.25, mu_output_noln_min=0.84744, mu_output_noln_ghz=26.75, k_min=1.545, s12_output_db=-24.594, s12_output_noln_db=-14.91, s12_null_ghz=25.627, s21_buffer_db=-3.5316, s21_output_db=4.0276, match_r_ohm=22.285, match_l_ph=99.468
start ss_best_passives: code=7, vtune_v=0.39042, f_ghz=24.272, amplitude_v=0.87587, t90_ns=3.0054, tank_peak_v=1.3038, vgs_max_v=1.1364, vgd_max_v=1.2677, vds_max_v=1.2677, vgb_max_v=1.3038, vdb_max_v=1.1324, vsb_max_v=1.3038, stress_max_v=1.3038
```

## ff_worst_passives

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 5.0977 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.145 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.145 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 5.0977 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 36.761 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.831 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.722 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.91288 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 37.398 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.3969 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.4959 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.53411 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 36.761 % | met on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.3678 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3678 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.5012 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.5012 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.4923 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4923 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0021 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0168 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 0 | missed on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.38504 GHz | met on the schematic |

What the benches printed:

```
tx ff_worst_passives: code=0, vtune_v=0.61826, f_ghz=24.145, tank_amplitude_v=1.1652, tank_peak_v=1.3338, pout_dbm=5.0977, eff_pct=36.761, pdc_mw=37.398, pdc_core_mw=28.601, pdc_pa_mw=8.7979, vd_peak_v=0.91288, vgs_peak_v=1.3147, vgs_trough_v=0.14572, vgd_peak_v=1.2504, vbuf_peak_v=2.06, gate_swing_v=0.58447, ibuf_ma=16.951, pdc_osc_mw=5.0046, pdc_buf_mw=22.375, pdc_bias_mw=1.2207, loss_feed_mw=1.3857, loss_series_mw=0.64585, loss_trap_mw=0.16667, loss_neut_mw=1.2236, neut_from_drain_mw=0.71091, loss_supply_mw=0.093706, loss_switch_mw=2.5608, h2_dbc=-38.831, h3_dbc=-42.265, vgs_max_v=1.3227 and 9 more
tune ff_worst_passives: code=0, fmin_ghz=23.831, fmax_ghz=24.722, tune_gain_ghz_v=-0.74296, band_step_ghz=0.30651, range_margin_ghz=0.38504, vgs_max_v=1.5012, vgd_max_v=1.5012, vds_max_v=1.3803, vgb_max_v=1.5012, vdb_max_v=2.0726, vsb_max_v=1.3983, stress_max_v=1.5012
stab ff_worst_passives: k_buffer_min=2.3969, k_buffer_ghz=14.75, mu_buffer_min=1.0021, mu_buffer_ghz=1, k_output_min=1.4959, k_output_ghz=30.85, mu_output_min=1.0168, mu_output_ghz=3.65, k_output_noln_min=0.73279, k_output_noln_ghz=24.5, mu_output_noln_min=0.68016, mu_output_noln_ghz=26.45, k_min=1.4959, s12_output_db=-25.837, s12_output_noln_db=-16.865, s12_null_ghz=23.882, s21_buffer_db=-0.78186, s21_output_db=6.5744, match_r_ohm=18.429, match_l_ph=90.317
start ff_worst_passives: code=0, vtune_v=0.61826, f_ghz=24.306, amplitude_v=1.1333, t90_ns=0.53411, tank_peak_v=1.4923, vgs_max_v=1.3736, vgd_max_v=1.4738, vds_max_v=1.4738, vgb_max_v=1.4923, vdb_max_v=1.3755, vsb_max_v=1.4923, stress_max_v=1.4923
```

## sf

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.0729 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.147 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.147 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.0729 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 35.363 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.799 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.619 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.83649 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 30.651 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.626 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.4939 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.0738 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 35.363 % | met on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.4113 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3783 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.4812 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4702 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.4486 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4358 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0021 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0174 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 3 | met on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.35258 GHz | met on the schematic |

What the benches printed:

```
tx sf: code=3, vtune_v=0.5912, f_ghz=24.147, tank_amplitude_v=1.1223, tank_peak_v=1.3741, pout_dbm=4.0729, eff_pct=35.363, pdc_mw=30.651, pdc_core_mw=23.428, pdc_pa_mw=7.2233, vd_peak_v=0.83649, vgs_peak_v=1.2676, vgs_trough_v=0.26825, vgd_peak_v=1.2028, vbuf_peak_v=1.8348, gate_swing_v=0.49969, ibuf_ma=14.888, pdc_osc_mw=4.5145, pdc_buf_mw=17.866, pdc_bias_mw=1.0475, loss_feed_mw=1.0984, loss_series_mw=0.43725, loss_trap_mw=0.10278, loss_neut_mw=0.97088, neut_from_drain_mw=0.55184, loss_supply_mw=0.07433, loss_switch_mw=2.4043, h2_dbc=-44.648, h3_dbc=-44.348, vgs_max_v=1.2682 and 9 more
tune sf: code=3, fmin_ghz=23.799, fmax_ghz=24.619, tune_gain_ghz_v=-0.68262, band_step_ghz=0.26656, range_margin_ghz=0.35258, vgs_max_v=1.4812, vgd_max_v=1.4812, vds_max_v=1.4125, vgb_max_v=1.4812, vdb_max_v=1.8385, vsb_max_v=1.4406, stress_max_v=1.4812
stab sf: k_buffer_min=2.626, k_buffer_ghz=15.45, mu_buffer_min=1.0021, mu_buffer_ghz=1, k_output_min=1.4939, k_output_ghz=31.95, mu_output_min=1.0174, mu_output_ghz=1, k_output_noln_min=0.76475, k_output_noln_ghz=25.3, mu_output_noln_min=0.73505, mu_output_noln_ghz=26.7, k_min=1.4939, s12_output_db=-25.323, s12_output_noln_db=-15.896, s12_null_ghz=25.142, s21_buffer_db=-1.73, s21_output_db=5.7275, match_r_ohm=20.169, match_l_ph=95.75
start sf: code=3, vtune_v=0.5912, f_ghz=24.246, amplitude_v=1.0944, t90_ns=1.0738, tank_peak_v=1.4486, vgs_max_v=1.2649, vgd_max_v=1.4207, vds_max_v=1.4207, vgb_max_v=1.4486, vdb_max_v=1.2599, vsb_max_v=1.4486, stress_max_v=1.4486
```

## fs

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 3.9718 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.149 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.149 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 3.9718 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 34.859 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.703 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.532 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.83142 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 31.074 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.4732 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.4805 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.90812 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 34.859 % | met on the schematic (stretch) |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm | at most 1.6 | 1.3198 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, into 50 ohm, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.3415 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code | at most 1.6 | 1.4647 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, at VTUNE 0 and 1.2 V with the corner's band code, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.4527 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim | at most 1.6 | 1.3801 V | met on the schematic |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| or \|Vgb\| of any MOS in the circuit, band switches and varactors included, over the EN_OSC transient from fully disabled, at the corner's trim, slow transistors at 1.32 V and 0.38 V | at most 1.6 | 1.375 V | met on the schematic |
| least Edwards-Sinsky mu of the buffer at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.002 | met on the schematic |
| least Edwards-Sinsky mu of the output stage with L_n at its bias point, the lower of source and load mu, 1 to 40 GHz | at least 1 | 1.0173 | met on the schematic |
| band code that the trim search picks, with the drawn oscillator's capacitance | at least 1, at most 6 | 3 | met on the schematic |
| tuning range of the chosen code over VTUNE 0 to 1.2 V, less one band step and the 200 MHz channel | at least 0 | 0.36644 GHz | met on the schematic |

What the benches printed:

```
tx fs: code=3, vtune_v=0.44927, f_ghz=24.149, tank_amplitude_v=1.0612, tank_peak_v=1.2905, pout_dbm=3.9718, eff_pct=34.859, pdc_mw=31.074, pdc_core_mw=23.914, pdc_pa_mw=7.1593, vd_peak_v=0.83142, vgs_peak_v=1.1907, vgs_trough_v=0.22776, vgd_peak_v=1.1221, vbuf_peak_v=1.8169, gate_swing_v=0.48146, ibuf_ma=15.383, pdc_osc_mw=4.3975, pdc_buf_mw=18.459, pdc_bias_mw=1.058, loss_feed_mw=1.0755, loss_series_mw=0.42766, loss_trap_mw=0.10061, loss_neut_mw=0.92094, neut_from_drain_mw=0.52737, loss_supply_mw=0.07278, loss_switch_mw=2.4597, h2_dbc=-44.619, h3_dbc=-44.403, vgs_max_v=1.225 and 9 more
tune fs: code=3, fmin_ghz=23.703, fmax_ghz=24.532, tune_gain_ghz_v=-0.69159, band_step_ghz=0.26347, range_margin_ghz=0.36644, vgs_max_v=1.4647, vgd_max_v=1.4647, vds_max_v=1.3182, vgb_max_v=1.4647, vdb_max_v=1.8162, vsb_max_v=1.3431, stress_max_v=1.4647
stab fs: k_buffer_min=2.4732, k_buffer_ghz=15.4, mu_buffer_min=1.002, mu_buffer_ghz=1, k_output_min=1.4805, k_output_ghz=31.8, mu_output_min=1.0173, mu_output_ghz=1, k_output_noln_min=0.77539, k_output_noln_ghz=25.3, mu_output_noln_min=0.74633, mu_output_noln_ghz=26.6, k_min=1.4805, s12_output_db=-25.598, s12_output_noln_db=-15.996, s12_null_ghz=24.597, s21_buffer_db=-1.553, s21_output_db=5.6349, match_r_ohm=20.169, match_l_ph=95.75
start fs: code=3, vtune_v=0.44927, f_ghz=24.267, amplitude_v=1.0504, t90_ns=0.90812, tank_peak_v=1.3801, vgs_max_v=1.2575, vgd_max_v=1.3552, vds_max_v=1.3552, vgb_max_v=1.3801, vdb_max_v=1.2542, vsb_max_v=1.3801, stress_max_v=1.3801
```
