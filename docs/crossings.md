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

This record was made by `make crossings` on revision 63b1703, which runs
`signoff sim benches/sweeps.toml start stab tune tx --corner NAME --samples 0` for each crossing.
Every row of the sign-off configuration whose bench ran is judged at each crossing, including
rows that CI holds at one corner only (total DC power at tt, peak drain voltage and device stress
at ff_cold), so those read as information there. A row that could not be measured counts as missed,
and stretch rows are listed but not counted. The band code is the one that tune chose, which must
not sit at either end of the bank (0 or 7), so that the trim keeps a step in hand. A code at an end
counts as one more miss.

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
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 5.5695 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.133 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.133 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 5.5695 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 41.669 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.843 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.531 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.94168 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 39.541 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.5071 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.0866 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.73421 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 41.669 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7165 V | missed on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.597 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7165 V | missed on the schematic |

What the benches printed:

```
tx ss_cold_top: code=1, vtune_v=0.68368, f_ghz=24.133, pout_dbm=5.5695, eff_pct=41.669, pdc_mw=39.541, pdc_core_mw=30.889, pdc_pa_mw=8.6524, vd_peak_v=0.94168, vgs_peak_v=1.4909, vgs_trough_v=0.078949, vgd_peak_v=1.4342, vbuf_peak_v=2.1937, gate_swing_v=0.70595, ibuf_ma=18.028, vgs_max_v=1.7165, vgd_max_v=1.597, vds_max_v=1.7165, f_vdd_low_ghz=24.162, f_vdd_high_ghz=24.145, push_mhz_v=-130.16
tune ss_cold_top: code=1, fmin_ghz=23.843, fmax_ghz=24.531, tune_gain_ghz_v=-0.57348
stab ss_cold_top: k_buffer_min=2.5071, k_output_min=1.0866, k_min=1.0866, s12_output_db=-24.909, s12_output_noln_db=-15.866, s12_null_ghz=24.716, s21_buffer_db=-0.53636, s21_output_db=7.058, match_r_ohm=18.351, match_l_ph=94.014
start ss_cold_top: f_ghz=24.185, amplitude_v=1.5637, t90_ns=0.73421
```

## ss_hot_top

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.7766 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.153 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.153 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.7766 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 37.164 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.942 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.589 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.87893 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 38.328 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.8368 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.2372 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.2228 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 37.164 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7296 V | missed on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5265 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7296 V | missed on the schematic |

What the benches printed:

```
tx ss_hot_top: code=1, vtune_v=0.73101, f_ghz=24.153, pout_dbm=4.7766, eff_pct=37.164, pdc_mw=38.328, pdc_core_mw=30.246, pdc_pa_mw=8.0823, vd_peak_v=0.87893, vgs_peak_v=1.3603, vgs_trough_v=0.13271, vgd_peak_v=1.2805, vbuf_peak_v=2.0744, gate_swing_v=0.61381, ibuf_ma=17.35, pdc_osc_mw=6.7629, pdc_buf_mw=22.902, pdc_bias_mw=0.58111, loss_feed_mw=1.1842, loss_series_mw=0.53803, loss_neut_mw=1.1526, neut_from_drain_mw=0.45135, loss_supply_mw=0.080082, loss_switch_mw=2.8249, h2_dbc=-20.486, h3_dbc=-42.199, vgs_max_v=1.7296, vgd_max_v=1.5265, vds_max_v=1.7296, f_vdd_low_ghz=24.171 and 2 more
tune ss_hot_top: code=1, fmin_ghz=23.942, fmax_ghz=24.589, tune_gain_ghz_v=-0.53884
stab ss_hot_top: k_buffer_min=2.8368, k_output_min=1.2372, k_min=1.2372, s12_output_db=-24.916, s12_output_noln_db=-15.199, s12_null_ghz=25.037, s21_buffer_db=-1.6065, s21_output_db=5.2715, match_r_ohm=18.343, match_l_ph=93.99
start ss_hot_top: f_ghz=24.18, amplitude_v=1.5029, t90_ns=1.2228
```

## ff_hot_low

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 2.9185 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.147 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.147 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 2.9185 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 32.972 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.829 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.438 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.77119 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 28.199 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.445 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.2691 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.1393 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 32.972 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4433 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.2434 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4433 V | met on the schematic |

What the benches printed:

```
tx ff_hot_low: code=4, vtune_v=0.47519, f_ghz=24.147, pout_dbm=2.9185, eff_pct=32.972, pdc_mw=28.199, pdc_core_mw=22.26, pdc_pa_mw=5.9389, vd_peak_v=0.77119, vgs_peak_v=1.0658, vgs_trough_v=0.21933, vgd_peak_v=0.98664, vbuf_peak_v=1.6419, gate_swing_v=0.42324, ibuf_ma=15.491, pdc_osc_mw=5.0404, pdc_buf_mw=16.731, pdc_bias_mw=0.48866, loss_feed_mw=0.84724, loss_series_mw=0.28252, loss_neut_mw=0.69485, neut_from_drain_mw=0.35238, loss_supply_mw=0.057361, loss_switch_mw=2.4412, h2_dbc=-17.822, h3_dbc=-45.665, vgs_max_v=1.4433, vgd_max_v=1.2434, vds_max_v=1.4433, f_vdd_low_ghz=24.177 and 2 more
tune ff_hot_low: code=4, fmin_ghz=23.829, fmax_ghz=24.438, tune_gain_ghz_v=-0.50689
stab ff_hot_low: k_buffer_min=2.445, k_output_min=1.2691, k_min=1.2691, s12_output_db=-25.646, s12_output_noln_db=-15.642, s12_null_ghz=23.721, s21_buffer_db=-2.611, s21_output_db=4.3888, match_r_ohm=21.797, match_l_ph=100.17
start ff_hot_low: f_ghz=24.938, amplitude_v=1.3392, t90_ns=1.1393
```

## ss_best_passives

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 2.7567 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.143 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.143 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 2.7567 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 31.211 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.884 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.554 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.75165 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 25.734 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.8435 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.258 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.4872 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 31.211 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4334 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.2473 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4334 V | met on the schematic |

What the benches printed:

```
tx ss_best_passives: code=5, vtune_v=0.61654, f_ghz=24.143, pout_dbm=2.7567, eff_pct=31.211, pdc_mw=25.734, pdc_core_mw=19.689, pdc_pa_mw=6.0445, vd_peak_v=0.75165, vgs_peak_v=1.1395, vgs_trough_v=0.3834, vgd_peak_v=1.0602, vbuf_peak_v=1.5733, gate_swing_v=0.37806, ibuf_ma=13.763, pdc_osc_mw=4.3368, pdc_buf_mw=14.864, pdc_bias_mw=0.4887, loss_feed_mw=0.85034, loss_series_mw=0.26986, loss_neut_mw=0.60355, neut_from_drain_mw=0.3402, loss_supply_mw=0.057595, loss_switch_mw=2.6399, h2_dbc=-18.32, h3_dbc=-48.94, vgs_max_v=1.4334, vgd_max_v=1.2473, vds_max_v=1.4334, f_vdd_low_ghz=24.159 and 2 more
tune ss_best_passives: code=5, fmin_ghz=23.884, fmax_ghz=24.554, tune_gain_ghz_v=-0.55851
stab ss_best_passives: k_buffer_min=2.8435, k_output_min=1.258, k_min=1.258, s12_output_db=-25.366, s12_output_noln_db=-15.368, s12_null_ghz=24.713, s21_buffer_db=-3.1811, s21_output_db=4.691, match_r_ohm=21.797, match_l_ph=100.17
start ss_best_passives: f_ghz=25.406, amplitude_v=1.321, t90_ns=1.4872
```

## ff_worst_passives

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 5.4422 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.138 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.138 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 5.4422 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 41.054 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.815 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.477 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.93942 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 42.15 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.2678 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.0873 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.49765 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 41.054 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.6466 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5417 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.6466 V | met on the schematic |

What the benches printed:

```
tx ff_worst_passives: code=0, vtune_v=0.57555, f_ghz=24.138, pout_dbm=5.4422, eff_pct=41.054, pdc_mw=42.15, pdc_core_mw=33.622, pdc_pa_mw=8.5283, vd_peak_v=0.93942, vgs_peak_v=1.3551, vgs_trough_v=0.011667, vgd_peak_v=1.2919, vbuf_peak_v=2.1702, gate_swing_v=0.67171, ibuf_ma=19.682, pdc_osc_mw=7.0638, pdc_buf_mw=25.98, pdc_bias_mw=0.57774, loss_feed_mw=1.3481, loss_series_mw=0.63174, loss_neut_mw=1.382, neut_from_drain_mw=0.62518, loss_supply_mw=0.091132, loss_switch_mw=2.331, h2_dbc=-19.642, h3_dbc=-40.387, vgs_max_v=1.6466, vgd_max_v=1.5417, vds_max_v=1.6466, f_vdd_low_ghz=24.164 and 2 more
tune ff_worst_passives: code=0, fmin_ghz=23.815, fmax_ghz=24.477, tune_gain_ghz_v=-0.55161
stab ff_worst_passives: k_buffer_min=2.2678, k_output_min=1.0873, k_min=1.0873, s12_output_db=-24.874, s12_output_noln_db=-16.062, s12_null_ghz=23.673, s21_buffer_db=-0.55046, s21_output_db=6.7037, match_r_ohm=18.351, match_l_ph=94.014
start ff_worst_passives: f_ghz=23.736, amplitude_v=1.5111, t90_ns=0.49765
```

## sf

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.4803 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.137 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.137 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.4803 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 39.245 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.675 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.323 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.86606 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 32.88 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.5043 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.1404 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.85116 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 39.245 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5979 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4373 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5979 V | met on the schematic |

What the benches printed:

```
tx sf: code=3, vtune_v=0.40117, f_ghz=24.137, pout_dbm=4.4803, eff_pct=39.245, pdc_mw=32.88, pdc_core_mw=25.731, pdc_pa_mw=7.1491, vd_peak_v=0.86606, vgs_peak_v=1.3209, vgs_trough_v=0.16419, vgd_peak_v=1.2583, vbuf_peak_v=1.9342, gate_swing_v=0.57836, ibuf_ma=16.213, pdc_osc_mw=5.7212, pdc_buf_mw=19.456, pdc_bias_mw=0.55435, loss_feed_mw=1.105, loss_series_mw=0.45172, loss_neut_mw=1.0964, neut_from_drain_mw=0.4976, loss_supply_mw=0.074755, loss_switch_mw=2.2144, h2_dbc=-18.938, h3_dbc=-41.286, vgs_max_v=1.5979, vgd_max_v=1.4373, vds_max_v=1.5979, f_vdd_low_ghz=24.172 and 2 more
tune sf: code=3, fmin_ghz=23.675, fmax_ghz=24.323, tune_gain_ghz_v=-0.53999
stab sf: k_buffer_min=2.5043, k_output_min=1.1404, k_min=1.1404, s12_output_db=-25.19, s12_output_noln_db=-15.725, s12_null_ghz=24.517, s21_buffer_db=-1.4263, s21_output_db=6.1672, match_r_ohm=19.939, match_l_ph=97.659
start sf: f_ghz=24.64, amplitude_v=1.489, t90_ns=0.85116
```

## fs

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.4428 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.145 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.145 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.4428 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 39.084 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 23.832 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.49 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.86741 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 34.179 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.3584 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.1429 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 0.84648 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 39.084 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5795 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4378 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5795 V | met on the schematic |

What the benches printed:

```
tx fs: code=2, vtune_v=0.55809, f_ghz=24.145, pout_dbm=4.4428, eff_pct=39.084, pdc_mw=34.179, pdc_core_mw=27.062, pdc_pa_mw=7.1166, vd_peak_v=0.86741, vgs_peak_v=1.2648, vgs_trough_v=0.11105, vgd_peak_v=1.1994, vbuf_peak_v=1.9404, gate_swing_v=0.57689, ibuf_ma=17.108, pdc_osc_mw=6.0094, pdc_buf_mw=20.53, pdc_bias_mw=0.52251, loss_feed_mw=1.0945, loss_series_mw=0.44904, loss_neut_mw=1.0925, neut_from_drain_mw=0.50451, loss_supply_mw=0.074039, loss_switch_mw=2.213, h2_dbc=-18.791, h3_dbc=-41.073, vgs_max_v=1.5795, vgd_max_v=1.4378, vds_max_v=1.5795, f_vdd_low_ghz=24.173 and 2 more
tune fs: code=2, fmin_ghz=23.832, fmax_ghz=24.49, tune_gain_ghz_v=-0.54889
stab fs: k_buffer_min=2.3584, k_output_min=1.1429, k_min=1.1429, s12_output_db=-25.268, s12_output_noln_db=-15.847, s12_null_ghz=24.009, s21_buffer_db=-1.32, s21_output_db=6.0149, match_r_ohm=19.939, match_l_ph=97.659
start fs: f_ghz=24.422, amplitude_v=1.4708, t90_ns=0.84648
```
