# hak24e

hak24e is a 24 GHz transmit source for an automotive and ISM-band radar chip on IHP SG13G2. A
cross-coupled LC oscillator drives a cascode buffer, the buffer switches a class E output stage,
and an L-section match delivers the carrier to a 50 ohm antenna port. The output switch carries a
neutralization branch (an inductor in series with a DC-blocking MIM capacitor, from gate to
drain) that resonates its gate-drain capacitance, so a moving antenna load pulls the oscillator
very little. Every circuit is hand-written SPICE on the kit's sg13_lv devices, cap_cmim, rppd
and rhigh. Every inductor is a lumped model with a Q of 10 at 24.15 GHz.

This is the first cut: the whole circuit on transistors, working at typical, with a bench for
every transistor row of the specification. The core is not drawn yet, so every figure below is
from the schematic.

```
            VDD                         VDD                       VDDPA
             |                           |                          |
  IREF ->[bias]---- VBP (tail gate)     L_buf 190p                 L_dc 97p
             |                           |                          |
             |                  Cin      |   Cc       L_n 390p  Cn   |     C_s   L_s 205p
  VTUNE ->[vco]--- TANKP ------||--[cascode]--||--+--ind--||--+---- D --+--||---ind---+--- RFOUT
  B2 B1 B0 ->|  -- TANKN ------||--[dummy]        |              |   |   |             |   50 ohm
  EN_OSC  -> |  L_tank 222p x2                  gate--1.5R--[switch 200u] C_sh 220f     C_p 161f
  EN_PA   ->[bias]                                  |              |   |   |             |
            VSS                                    VSS            VSS VSS VSS           VSS

  hak24e_core (to be drawn): bias, buffer with its coupling and dummy, pa_switch with Cn and C_sh
  vco, match and every inductor stay schematic
```

## Results

Every figure below is from the schematic, made by `signoff run signoff/hak24e.toml` in a run of
`.ci/run` on a clean clone of this revision (2026-12-22), at the four corners and with ten
mismatch samples at tt. Rows marked "no" are listed in `signoff/pending`.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Met |
|---|---|---|---|---|---|---|
| Carrier (GHz), code / VTUNE from the trim search | 24.05 to 24.25 | 24.146 (3 / 0.61 V) | 24.153 (4 / 0.63 V) | 24.141 (4 / 0.62 V) | 24.145 (2 / 0.65 V) | yes |
| Output power (dBm) | at least 2 | 2.71 | -0.04 | 1.71 | 3.89 | no (slow corners) |
| Output power over 10 mismatch samples at tt (dBm), least | at least 2 | 2.56 | | | | yes |
| Drain efficiency (%) | at least 20 | 32.1 | 24.7 | 30.8 | 34.3 | yes |
| Peak switch drain voltage (V) | at most 1.4 at ff_cold | 0.83 | 0.64 | 0.71 | 0.99 | yes |
| Total DC power (mW) | at most 45 at tt | 24.7 | 16.9 | 17.4 | 32.3 | yes |
| Lowest carrier over VTUNE 0 to 1.2 V (GHz) | at most 24.05 | 22.65 | 22.55 | 22.64 | 22.57 | yes |
| Highest carrier over VTUNE 0 to 1.2 V (GHz) | at least 24.25 | 24.43 | 24.33 | 24.25 | 24.45 | yes |
| Band coverage over 10 mismatch samples (GHz), worst low / high | 24.05 / 24.25 | 22.69 / 24.36 | | | | yes |
| Frequency shift into 2:1 VSWR (MHz), largest of four phases | at most 10 | 4.54 | 3.38 | 3.03 | 6.24 | yes |
| Phase noise at 10 MHz, estimate (dBc/Hz) | at most -105 | -122.4 | -120.6 | -123.1 | -123.9 | yes |
| Least K of the buffer, 1 to 40 GHz | above 1 | 3.44 | 5.34 | 4.95 | 2.65 | yes |
| Least K of the output stage, 1 to 40 GHz | above 1 | 1.48 | 1.70 | 1.58 | 1.33 | yes |
| Start-up to 90% amplitude (ns) | at most 5 | 1.76 | 2.72 | 2.68 | 1.33 | yes |
| Model against transistors, output power (dB) | at most 1 | | | | | no (model not built) |

Stretch rows at tt: drain efficiency 32.1% against 30% and phase noise -122.4 dBc/Hz against
-112 dBc/Hz, both met. The phase noise is an estimate in Leeson's form from `.noise` of the
oscillator at its operating point, the loaded tank Q from an AC run and the amplitude from a
transient (ngspice has no periodic noise analysis).

Other figures that the benches print at tt, for the review: switch gate swing 0.75 V, peak switch
Vgs 1.33 V, peak |Vgd| 1.21 V, peak buffer drain 1.93 V, buffer current 11.4 mA, S12 of the
output stage at 24.15 GHz -16.7 dB with L_n and -11.9 dB without it, the load that match
presents to the drain (19.9 ohm in parallel with 97.7 pH), repeat floor of the pull bench
0.05 MHz. The output-stage waveforms at tt are in `docs/tx_waveforms_tt.png`, made by
`docs/plot_tx.py` from a tx run.

## Running it

The sign-off is `signoff`, installed on the machine (read `signoff help`). Only its last line
SIGNOFF PASS is signed off. Until the whole specification is built it ends SIGNOFF OPEN, with
every unmet row and unbuilt part in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | the main job: tx at the typical corner (trim search, then one whole-circuit transient into 50 ohm) |
| `make check` | the tests of our own measurements, trim search, stability and phase-noise arithmetic (pytest) |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `bash .ci/run` | what CI runs: installs, `make check`, `make signoff`, then prints `signoff/pending` |

`make setup` (called by the others) makes a Python virtual environment in `build/venv` with
numpy, scikit-rf, pytest and matplotlib. ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff` are taken from the machine.

One bench at one corner, while designing: `signoff sim signoff/hak24e.toml BENCH --corner tt
--samples 0`, with BENCH one of tx, tune, pull, start, pn and stab.

On this machine (8 cores) one whole-circuit transient of 5 ns at tt takes 11 s with a 0.5 ps
step and 23 s with the 0.2 ps step of the pull bench. The whole of `.ci/run` on a clean clone
took 7 to 8 minutes of wall time in two runs (40 to 45 CPU minutes), against a CI limit of
120 minutes.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| tx | trim search for band code and VTUNE (short whole-circuit runs), then a 5 ns whole-circuit transient into 50 ohm | f_ghz, pout_dbm, eff_pct, pdc_mw, vd_peak_v, gate and stress figures, ibuf_ma |
| tune | code search, then whole-circuit runs at VTUNE 0 and 1.2 V | fmin_ghz, fmax_ghz, code |
| pull | one trim into 50 ohm, then code and VTUNE held for 50 ohm (twice) and 100 ohm behind 50 ohm lines of 0, 45, 90 and 135 degrees | shift_mhz, floor_mhz, the applied reflections |
| pn | transient for f0 and amplitude, AC for the loaded tank, `.noise` for the excess noise factor | pn_est_dbchz (an estimate) |
| stab | S-parameters of the buffer and of the output stage at their bias point, 1 to 40 GHz, K from scikit-rf | k_buffer_min, k_output_min, S12 with and without L_n |
| start | EN_OSC edge from a kit standard-cell buffer, from fully disabled | t90_ns |

Every carrier bench starts the tank with the same seeded noise current, sized from the tank's
thermal noise. A measurement refuses to give a figure when the differential tank amplitude stays
under 0.1 V or fewer than 40 rising crossings follow settling, and start refuses an envelope that
is already above 10% of its final value at the enable edge. Supplies come through 0.1 ohm, VTUNE
through 10 kohm, and the band and enable pins from `sg13g2_buf_4` cells.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file: ind, vco, bias, buffer, pa_switch, hak24e_core, match and the top level hak24e |
| `benches/` | the command benches and their shared modules (measure, trim, spice) |
| `tests/` | pytest tests, with our own inputs in `tests/cases/` |
| `signoff/` | the locked limits (copies of the lock), the configuration and the pending list |
| `docs/` | design failures, the review findings with their evidence, plots |
