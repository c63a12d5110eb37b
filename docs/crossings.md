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

This record was made by `make crossings` on revision c9547b8, which runs
`signoff sim benches/sweeps.toml start stab tune tx --corner NAME --samples 0` for each crossing.
Every row of the sign-off configuration whose bench ran is judged at each crossing, including
rows that CI holds at one corner only (total DC power at tt, peak drain voltage and device stress
at ff_cold), so those read as information there. A row that could not be measured counts as missed,
and stretch rows are listed but not counted. The band code is the one that tune chose, which must
not sit at either end of the bank (0 or 7), so that the trim keeps a step in hand.

| Crossing | Band code | Binding rows met | Missed or not measured |
|---|---|---|---|
| ss_cold_top | 3 | 13 | 2 |
| ss_hot_top | 3 | 13 | 2 |
| ff_hot_low | 3 | 13 | 2 |
| ss_best_passives | 7 | 13 | 2 |
| ff_worst_passives | 0 | 13 | 2 |
| sf | 4 | 15 | 0 |
| fs | 2 | 15 | 0 |

## ss_cold_top

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.1774 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.134 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.134 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.1774 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 35.978 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 22.71 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.329 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.90167 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 28.913 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 3.5636 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.5162 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.8197 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 35.978 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5565 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7136 V | missed on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7057 V | missed on the schematic |

What the benches printed:

```
tx ss_cold_top: code=3, vtune_v=0.63573, f_ghz=24.134, pout_dbm=4.1774, eff_pct=35.978, pdc_mw=28.913, pdc_core_mw=21.64, pdc_pa_mw=7.2727, vd_peak_v=0.90167, vgs_peak_v=1.5404, vgs_trough_v=-0.26968, vgd_peak_v=1.4377, vbuf_peak_v=2.1954, gate_swing_v=0.90505, ibuf_ma=12.055, vgs_max_v=1.5565, vgd_max_v=1.7136, vds_max_v=1.7057, f_vdd_low_ghz=24.223, f_vdd_high_ghz=24.085, push_mhz_v=-1049.5
tune ss_cold_top: code=3, fmin_ghz=22.71, fmax_ghz=24.329, tune_gain_ghz_v=1.3487
stab ss_cold_top: k_buffer_min=3.5636, k_output_min=1.5162, k_min=1.5162, s12_output_db=-16.543, s12_output_noln_db=-12.167, s12_null_ghz=28.907, s21_buffer_db=2.0991, s21_output_db=2.7482, match_r_ohm=18.351, match_l_ph=94.014
start ss_cold_top: f_ghz=25.394, amplitude_v=1.3822, t90_ns=1.8197
```

## ss_hot_top

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 2.6231 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.137 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.137 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 2.6231 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 29.902 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 22.664 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.432 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.80825 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 27.915 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 4.0124 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.6382 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.9447 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 29.902 % | missed on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4036 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7002 V | missed on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.6937 V | missed on the schematic |

What the benches printed:

```
tx ss_hot_top: code=3, vtune_v=0.64054, f_ghz=24.137, pout_dbm=2.6231, eff_pct=29.902, pdc_mw=27.915, pdc_core_mw=21.797, pdc_pa_mw=6.1178, vd_peak_v=0.80825, vgs_peak_v=1.3886, vgs_trough_v=-0.17687, vgd_peak_v=1.2491, vbuf_peak_v=2.0685, gate_swing_v=0.78274, ibuf_ma=11.99, vgs_max_v=1.4036, vgd_max_v=1.7002, vds_max_v=1.6937, f_vdd_low_ghz=24.216, f_vdd_high_ghz=24.091, push_mhz_v=-946.46
tune ss_hot_top: code=3, fmin_ghz=22.664, fmax_ghz=24.432, tune_gain_ghz_v=1.4734
stab ss_hot_top: k_buffer_min=4.0124, k_output_min=1.6382, k_min=1.6382, s12_output_db=-16.058, s12_output_noln_db=-11.857, s12_null_ghz=29.245, s21_buffer_db=0.28166, s21_output_db=1.4345, match_r_ohm=18.343, match_l_ph=93.99
start ss_hot_top: f_ghz=25.322, amplitude_v=1.3297, t90_ns=1.9447
```

## ff_hot_low

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 0.37609 dBm | missed on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.146 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.146 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 0.37609 dBm | missed on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 25.597 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 22.563 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.545 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.71901 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 20.763 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 3.6779 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.4754 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.6688 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 25.597 % | missed on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.1976 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4073 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.4056 V | met on the schematic |

What the benches printed:

```
tx ff_hot_low: code=3, vtune_v=0.60916, f_ghz=24.146, pout_dbm=0.37609, eff_pct=25.597, pdc_mw=20.763, pdc_core_mw=16.503, pdc_pa_mw=4.2601, vd_peak_v=0.71901, vgs_peak_v=1.0735, vgs_trough_v=-0.053873, vgd_peak_v=0.935, vbuf_peak_v=1.6242, gate_swing_v=0.56368, ibuf_ma=10.747, vgs_max_v=1.1976, vgd_max_v=1.4073, vds_max_v=1.4056, f_vdd_low_ghz=24.24, f_vdd_high_ghz=24.09, push_mhz_v=-1386.4
tune ff_hot_low: code=3, fmin_ghz=22.563, fmax_ghz=24.545, tune_gain_ghz_v=1.6521
stab ff_hot_low: k_buffer_min=3.6779, k_output_min=1.4754, k_min=1.4754, s12_output_db=-16.977, s12_output_noln_db=-11.624, s12_null_ghz=28.53, s21_buffer_db=-1.0833, s21_output_db=1.0344, match_r_ohm=21.797, match_l_ph=100.17
start ff_hot_low: f_ghz=25.178, amplitude_v=1.2108, t90_ns=1.6688
```

## ss_best_passives

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | -0.71091 dBm | missed on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.154 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.154 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | -0.71091 dBm | missed on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 22.759 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 22.612 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.399 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.66112 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 17.064 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 5.1795 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.5052 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 2.5149 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 22.759 % | missed on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.2078 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.1632 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.2078 V | met on the schematic |

What the benches printed:

```
tx ss_best_passives: code=7, vtune_v=0.5923, f_ghz=24.154, pout_dbm=-0.71091, eff_pct=22.759, pdc_mw=17.064, pdc_core_mw=13.334, pdc_pa_mw=3.7305, vd_peak_v=0.66112, vgs_peak_v=1.0737, vgs_trough_v=0.13623, vgd_peak_v=0.92523, vbuf_peak_v=1.5197, gate_swing_v=0.46875, ibuf_ma=8.2228, vgs_max_v=1.2078, vgd_max_v=1.1632, vds_max_v=1.2078, f_vdd_low_ghz=24.273, f_vdd_high_ghz=24.08, push_mhz_v=-1790.3
tune ss_best_passives: code=7, fmin_ghz=22.612, fmax_ghz=24.399, tune_gain_ghz_v=1.4896
stab ss_best_passives: k_buffer_min=5.1795, k_output_min=1.5052, k_min=1.5052, s12_output_db=-15.65, s12_output_noln_db=-11.278, s12_null_ghz=29.425, s21_buffer_db=-2.5498, s21_output_db=0.35844, match_r_ohm=21.797, match_l_ph=100.17
start ss_best_passives: f_ghz=26.195, amplitude_v=1.2339, t90_ns=2.5149
```

## ff_worst_passives

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 4.1529 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.145 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.145 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 4.1529 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 35.266 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 22.527 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.437 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.91022 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 32.376 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 2.7134 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.475 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.3964 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 35.266 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.492 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7431 V | missed on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.7429 V | missed on the schematic |

What the benches printed:

```
tx ff_worst_passives: code=0, vtune_v=0.66492, f_ghz=24.145, pout_dbm=4.1529, eff_pct=35.266, pdc_mw=32.376, pdc_core_mw=24.998, pdc_pa_mw=7.378, vd_peak_v=0.91022, vgs_peak_v=1.4824, vgs_trough_v=-0.36259, vgd_peak_v=1.3719, vbuf_peak_v=2.2311, gate_swing_v=0.92251, ibuf_ma=14.205, vgs_max_v=1.492, vgd_max_v=1.7431, vds_max_v=1.7429, f_vdd_low_ghz=24.228, f_vdd_high_ghz=24.093, push_mhz_v=-1015.9
tune ff_worst_passives: code=0, fmin_ghz=22.527, fmax_ghz=24.437, tune_gain_ghz_v=1.5918
stab ff_worst_passives: k_buffer_min=2.7134, k_output_min=1.475, k_min=1.475, s12_output_db=-17.937, s12_output_noln_db=-12.458, s12_null_ghz=28.031, s21_buffer_db=3.2471, s21_output_db=3.2403, match_r_ohm=18.351, match_l_ph=94.014
start ff_worst_passives: f_ghz=24.392, amplitude_v=1.3537, t90_ns=1.3964
```

## sf

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 2.701 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.145 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.145 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 2.701 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 32.222 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 22.625 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.326 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.82643 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 24.288 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 3.6992 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.4748 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.7377 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 32.222 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.3638 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5676 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5625 V | met on the schematic |

What the benches printed:

```
tx sf: code=4, vtune_v=0.67663, f_ghz=24.145, pout_dbm=2.701, eff_pct=32.222, pdc_mw=24.288, pdc_core_mw=18.508, pdc_pa_mw=5.7803, vd_peak_v=0.82643, vgs_peak_v=1.3476, vgs_trough_v=-0.14847, vgd_peak_v=1.2328, vbuf_peak_v=1.9185, gate_swing_v=0.74802, ibuf_ma=11.093, vgs_max_v=1.3638, vgd_max_v=1.5676, vds_max_v=1.5625, f_vdd_low_ghz=24.234, f_vdd_high_ghz=24.094, push_mhz_v=-1165.7
tune sf: code=4, fmin_ghz=22.625, fmax_ghz=24.326, tune_gain_ghz_v=1.4172
stab sf: k_buffer_min=3.6992, k_output_min=1.4748, k_min=1.4748, s12_output_db=-16.443, s12_output_noln_db=-11.874, s12_null_ghz=28.938, s21_buffer_db=0.61143, s21_output_db=2.1539, match_r_ohm=19.939, match_l_ph=97.659
start sf: f_ghz=25.474, amplitude_v=1.3446, t90_ns=1.7377
```

## fs

| Row | Limit | Value | Status |
|---|---|---|---|
| whole circuit, transistors, typical corner: fundamental power into the 50 ohm port | at least 2 | 2.6391 dBm | met on the schematic |
| whole circuit, transistors, typical corner: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.148 GHz | met on the schematic |
| whole circuit, transistors: carrier frequency with band and tuning set for 24.15 GHz | at least 24.05, at most 24.25 | 24.148 GHz | met on the schematic |
| fundamental power delivered to the 50 ohm port, from transistors | at least 2 | 2.6391 dBm | met on the schematic |
| port power over output-supply (vddpa) power, from transistors | at least 20 | 31.798 % | met on the schematic |
| lowest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at most 24.05 | 22.681 GHz | met on the schematic |
| highest carrier over tuning voltage 0 to 1.2 V, with the band pins set for this corner | at least 24.25 | 24.541 GHz | met on the schematic |
| peak switch drain voltage, 50 ohm load, fast corner at the top supplies | at most 1.4 | 0.82671 V | met on the schematic |
| total DC power from every supply and the reference, transmitting, from a transient | at most 45 | 24.851 mW | met on the schematic |
| least Rollett stability factor K of the buffer at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 3.2547 | met on the schematic |
| least Rollett stability factor K of the output stage at its bias point, 1 to 40 GHz, from scikit-rf | at least 1 | 1.4705 | met on the schematic |
| time from the oscillator's enable edge to 90% of its final amplitude | at most 5 | 1.7836 ns | met on the schematic |
| drain_efficiency_stretch | at least 30 | 31.798 % | met on the schematic (stretch) |
| largest \|Vgs\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.3076 V | met on the schematic |
| largest \|Vgd\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5591 V | met on the schematic |
| largest \|Vds\| of any MOS in the circuit over the transient, band switches included, into 50 ohm | at most 1.65 | 1.5551 V | met on the schematic |

What the benches printed:

```
tx fs: code=2, vtune_v=0.5639, f_ghz=24.148, pout_dbm=2.6391, eff_pct=31.798, pdc_mw=24.851, pdc_core_mw=19.077, pdc_pa_mw=5.7745, vd_peak_v=0.82671, vgs_peak_v=1.2945, vgs_trough_v=-0.20222, vgd_peak_v=1.1767, vbuf_peak_v=1.9262, gate_swing_v=0.74837, ibuf_ma=11.636, vgs_max_v=1.3076, vgd_max_v=1.5591, vds_max_v=1.5551, f_vdd_low_ghz=24.239, f_vdd_high_ghz=24.093, push_mhz_v=-1223.2
tune fs: code=2, fmin_ghz=22.681, fmax_ghz=24.541, tune_gain_ghz_v=1.5503
stab fs: k_buffer_min=3.2547, k_output_min=1.4705, k_min=1.4705, s12_output_db=-16.943, s12_output_noln_db=-11.88, s12_null_ghz=28.554, s21_buffer_db=1.2862, s21_output_db=2.0703, match_r_ohm=19.939, match_l_ph=97.659
start fs: f_ghz=25.144, amplitude_v=1.2648, t90_ns=1.7836
```
