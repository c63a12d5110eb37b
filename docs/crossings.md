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

This record was made by `make crossings` on revision 449b9a2, which runs
`signoff sim benches/sweeps.toml start stab tune tx --corner NAME --samples 0` for each crossing.
Every row of the sign-off configuration whose bench ran is judged at each crossing, including
rows that CI holds at one corner only (total DC power at tt, peak drain voltage and device stress
at ff_cold), so those read as information there. A row that could not be measured counts as missed,
and stretch rows are listed but not counted. The band code is the one that tune chose, which must
not sit at either end of the bank (0 or 7), so that the trim keeps a step in hand. A code at an end
counts as one more miss. The core is the extracted layout, and the oscillator, the match and the
inductors are schematic, which is why signoff's status reads "on the schematic".

| Crossing | Band code | Binding rows met | Missed or not measured |
|---|---|---|---|
| ss_cold_top | 1 | 13 | 2 |
| ss_hot_top | 1 | 13 | 2 |
| ff_hot_low | 4 | 15 | 0 |
| ss_best_passives | 5 | 15 | 0 |
| ff_worst_passives | 0 (bank end) | 15 | 1 |
| sf | 3 | 15 | 0 |
| fs | 2 | 15 | 0 |

## ss_cold_top

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 5.4637 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.133 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.133 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 5.4637 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 39.767 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.844 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.532 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.94399 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 40.083 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.5204 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.2781 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.82456 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 39.767 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7158 V | missed on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5961 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7158 V | missed on the schematic |

What the benches printed:

```
tx ss_cold_top: code=1, vtune_v=0.68482, f_ghz=24.133, pout_dbm=5.4637, eff_pct=39.767, pdc_mw=40.083, pdc_core_mw=31.235, pdc_pa_mw=8.8481, vd_peak_v=0.94399, vgs_peak_v=1.5149, vgs_trough_v=0.11327, vgd_peak_v=1.4579, vbuf_peak_v=2.1905, gate_swing_v=0.70082, ibuf_ma=18.066, pdc_osc_mw=6.5333, pdc_buf_mw=23.847, pdc_bias_mw=0.8548, loss_feed_mw=1.439, loss_series_mw=0.66808, loss_neut_mw=1.4757, neut_from_drain_mw=0.72052, loss_supply_mw=0.097308, loss_switch_mw=2.4045, h2_dbc=-38.445, h3_dbc=-40.182, vgs_max_v=1.7158, vgd_max_v=1.5961, vds_max_v=1.7158, f_vdd_low_ghz=24.162 and 2 more
tune ss_cold_top: code=1, fmin_ghz=23.844, fmax_ghz=24.532, tune_gain_ghz_v=-0.57379
stab ss_cold_top: k_buffer_min=2.5204, k_output_min=1.2781, k_min=1.2781, s12_output_db=-25.578, s12_output_noln_db=-16.56, s12_null_ghz=24.597, s21_buffer_db=-0.64254, s21_output_db=6.9526, match_r_ohm=18.205, match_l_ph=90.805
start ss_cold_top: f_ghz=23.567, amplitude_v=1.4855, t90_ns=0.82456
```

## ss_hot_top

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.7258 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.153 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.153 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.7258 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 35.02 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.943 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.59 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.88424 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 39.107 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.8484 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.5829 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.4026 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 35.02 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7294 V | missed on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5261 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7294 V | missed on the schematic |

What the benches printed:

```
tx ss_hot_top: code=1, vtune_v=0.73291, f_ghz=24.153, pout_dbm=4.7258, eff_pct=35.02, pdc_mw=39.107, pdc_core_mw=30.63, pdc_pa_mw=8.4774, vd_peak_v=0.88424, vgs_peak_v=1.3974, vgs_trough_v=0.18702, vgd_peak_v=1.3178, vbuf_peak_v=2.0686, gate_swing_v=0.6052, ibuf_ma=17.395, pdc_osc_mw=6.7617, pdc_buf_mw=22.962, pdc_bias_mw=0.90603, loss_feed_mw=1.27, loss_series_mw=0.56483, loss_neut_mw=1.1459, neut_from_drain_mw=0.55909, loss_supply_mw=0.085895, loss_switch_mw=3.0288, h2_dbc=-38.715, h3_dbc=-43.479, vgs_max_v=1.7294, vgd_max_v=1.5261, vds_max_v=1.7294, f_vdd_low_ghz=24.171 and 2 more
tune ss_hot_top: code=1, fmin_ghz=23.943, fmax_ghz=24.59, tune_gain_ghz_v=-0.5392
stab ss_hot_top: k_buffer_min=2.8484, k_output_min=1.5829, k_min=1.5829, s12_output_db=-25.829, s12_output_noln_db=-16.035, s12_null_ghz=24.799, s21_buffer_db=-1.7112, s21_output_db=5.035, match_r_ohm=18.195, match_l_ph=90.77
start ss_hot_top: f_ghz=23.588, amplitude_v=1.4294, t90_ns=1.4026
```

## ff_hot_low

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 2.8682 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.147 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.147 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 2.8682 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 30.702 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.831 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.439 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.78391 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 28.871 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.4479 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.5709 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.2016 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 30.702 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4431 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.243 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4431 V | met on the schematic |

What the benches printed:

```
tx ff_hot_low: code=4, vtune_v=0.47729, f_ghz=24.147, pout_dbm=2.8682, eff_pct=30.702, pdc_mw=28.871, pdc_core_mw=22.567, pdc_pa_mw=6.3045, vd_peak_v=0.78391, vgs_peak_v=1.0996, vgs_trough_v=0.26761, vgd_peak_v=1.0215, vbuf_peak_v=1.6375, gate_swing_v=0.41598, ibuf_ma=15.529, pdc_osc_mw=5.04, pdc_buf_mw=16.771, pdc_bias_mw=0.75543, loss_feed_mw=0.92629, loss_series_mw=0.27287, loss_neut_mw=0.6954, neut_from_drain_mw=0.44488, loss_supply_mw=0.062718, loss_switch_mw=2.6621, h2_dbc=-35.549, h3_dbc=-60.877, vgs_max_v=1.4431, vgd_max_v=1.243, vds_max_v=1.4431, f_vdd_low_ghz=24.177 and 2 more
tune ff_hot_low: code=4, fmin_ghz=23.831, fmax_ghz=24.439, tune_gain_ghz_v=-0.50728
stab ff_hot_low: k_buffer_min=2.4479, k_output_min=1.5709, k_min=1.5709, s12_output_db=-26.305, s12_output_noln_db=-16.592, s12_null_ghz=23.179, s21_buffer_db=-2.7244, s21_output_db=3.9841, match_r_ohm=22.445, match_l_ph=98.681
start ff_hot_low: f_ghz=24.404, amplitude_v=1.2872, t90_ns=1.2016
```

## ss_best_passives

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 2.6076 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.144 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.144 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 2.6076 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 30.157 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.884 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.555 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.75612 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 25.936 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.8424 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.4236 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.6507 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 30.157 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4333 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.2472 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4333 V | met on the schematic |

What the benches printed:

```
tx ss_best_passives: code=5, vtune_v=0.61741, f_ghz=24.144, pout_dbm=2.6076, eff_pct=30.157, pdc_mw=25.936, pdc_core_mw=19.891, pdc_pa_mw=6.0447, vd_peak_v=0.75612, vgs_peak_v=1.1456, vgs_trough_v=0.39204, vgd_peak_v=1.067, vbuf_peak_v=1.5727, gate_swing_v=0.37678, ibuf_ma=13.75, pdc_osc_mw=4.335, pdc_buf_mw=14.851, pdc_bias_mw=0.70553, loss_feed_mw=0.86098, loss_series_mw=0.25427, loss_neut_mw=0.6085, neut_from_drain_mw=0.36631, loss_supply_mw=0.058312, loss_switch_mw=2.682, h2_dbc=-36.579, h3_dbc=-54.419, vgs_max_v=1.4333, vgd_max_v=1.2472, vds_max_v=1.4333, f_vdd_low_ghz=24.159 and 2 more
tune ss_best_passives: code=5, fmin_ghz=23.884, fmax_ghz=24.555, tune_gain_ghz_v=-0.55874
stab ss_best_passives: k_buffer_min=2.8424, k_output_min=1.4236, k_min=1.4236, s12_output_db=-25.642, s12_output_noln_db=-15.621, s12_null_ghz=24.664, s21_buffer_db=-3.2126, s21_output_db=4.5246, match_r_ohm=22.445, match_l_ph=98.681
start ss_best_passives: f_ghz=24.82, amplitude_v=1.2683, t90_ns=1.6507
```

## ff_worst_passives

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 5.4091 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.138 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.138 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 5.4091 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 39.171 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.815 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.477 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.94694 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 43.027 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.2914 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.3489 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.52701 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 39.171 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.6465 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5414 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.6465 V | met on the schematic |

What the benches printed:

```
tx ff_worst_passives: code=0, vtune_v=0.57601, f_ghz=24.138, pout_dbm=5.4091, eff_pct=39.171, pdc_mw=43.027, pdc_core_mw=34.157, pdc_pa_mw=8.8703, vd_peak_v=0.94694, vgs_peak_v=1.3991, vgs_trough_v=0.073033, vgd_peak_v=1.3361, vbuf_peak_v=2.1647, gate_swing_v=0.66302, ibuf_ma=19.813, pdc_osc_mw=7.0656, pdc_buf_mw=26.153, pdc_bias_mw=0.93824, loss_feed_mw=1.4334, loss_series_mw=0.66343, loss_neut_mw=1.374, neut_from_drain_mw=0.77627, loss_supply_mw=0.096911, loss_switch_mw=2.4257, h2_dbc=-38.088, h3_dbc=-41.006, vgs_max_v=1.6465, vgd_max_v=1.5414, vds_max_v=1.6465, f_vdd_low_ghz=24.164 and 2 more
tune ff_worst_passives: code=0, fmin_ghz=23.815, fmax_ghz=24.477, tune_gain_ghz_v=-0.55166
stab ff_worst_passives: k_buffer_min=2.2914, k_output_min=1.3489, k_min=1.3489, s12_output_db=-25.65, s12_output_noln_db=-17.331, s12_null_ghz=23.06, s21_buffer_db=-0.81375, s21_output_db=6.5992, match_r_ohm=18.205, match_l_ph=90.805
start ff_worst_passives: f_ghz=23.166, amplitude_v=1.4325, t90_ns=0.52701
```

## sf

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.4212 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.137 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.137 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.4212 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 37.84 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.676 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.325 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.87216 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 33.37 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.5149 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.3612 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.95382 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 37.84 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5976 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4361 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5976 V | met on the schematic |

What the benches printed:

```
tx sf: code=3, vtune_v=0.40347, f_ghz=24.137, pout_dbm=4.4212, eff_pct=37.84, pdc_mw=33.37, pdc_core_mw=26.055, pdc_pa_mw=7.3142, vd_peak_v=0.87216, vgs_peak_v=1.3492, vgs_trough_v=0.20559, vgd_peak_v=1.2872, vbuf_peak_v=1.9295, gate_swing_v=0.57178, ibuf_ma=16.25, pdc_osc_mw=5.7174, pdc_buf_mw=19.5, pdc_bias_mw=0.83757, loss_feed_mw=1.1533, loss_series_mw=0.45043, loss_neut_mw=1.0959, neut_from_drain_mw=0.61409, loss_supply_mw=0.078022, loss_switch_mw=2.2507, h2_dbc=-43.857, h3_dbc=-43.915, vgs_max_v=1.5976, vgd_max_v=1.4361, vds_max_v=1.5976, f_vdd_low_ghz=24.171 and 2 more
tune sf: code=3, fmin_ghz=23.676, fmax_ghz=24.325, tune_gain_ghz_v=-0.54047
stab sf: k_buffer_min=2.5149, k_output_min=1.3612, k_min=1.3612, s12_output_db=-25.882, s12_output_noln_db=-16.508, s12_null_ghz=24.227, s21_buffer_db=-1.5424, s21_output_db=6.0312, match_r_ohm=20.156, match_l_ph=95.715
start sf: f_ghz=24.054, amplitude_v=1.4191, t90_ns=0.95382
```

## fs

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.3749 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.145 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.145 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.3749 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 37.779 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.832 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.491 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.87291 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 34.659 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.3678 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.3531 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.94222 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 37.779 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5794 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4377 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5794 V | met on the schematic |

What the benches printed:

```
tx fs: code=2, vtune_v=0.55923, f_ghz=24.145, pout_dbm=4.3749, eff_pct=37.779, pdc_mw=34.659, pdc_core_mw=27.41, pdc_pa_mw=7.2483, vd_peak_v=0.87291, vgs_peak_v=1.2903, vgs_trough_v=0.14658, vgd_peak_v=1.2257, vbuf_peak_v=1.9375, gate_swing_v=0.57187, ibuf_ma=17.165, pdc_osc_mw=6.0084, pdc_buf_mw=20.598, pdc_bias_mw=0.80404, loss_feed_mw=1.1354, loss_series_mw=0.44691, loss_neut_mw=1.0938, neut_from_drain_mw=0.6087, loss_supply_mw=0.076806, loss_switch_mw=2.2421, h2_dbc=-43.791, h3_dbc=-43.298, vgs_max_v=1.5794, vgd_max_v=1.4377, vds_max_v=1.5794, f_vdd_low_ghz=24.173 and 2 more
tune fs: code=2, fmin_ghz=23.832, fmax_ghz=24.491, tune_gain_ghz_v=-0.54916
stab fs: k_buffer_min=2.3678, k_output_min=1.3531, k_min=1.3531, s12_output_db=-25.841, s12_output_noln_db=-16.607, s12_null_ghz=23.696, s21_buffer_db=-1.4414, s21_output_db=5.871, match_r_ohm=20.156, match_l_ph=95.715
start fs: f_ghz=23.857, amplitude_v=1.4091, t90_ns=0.94222
```
