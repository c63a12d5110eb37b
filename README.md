# hak24e

hak24e is a 24 GHz transmit source for an automotive and ISM-band radar chip on IHP SG13G2. A
cross-coupled LC oscillator drives a cascode buffer, the buffer switches a class E output stage,
and an L-section match delivers the carrier to a 50 ohm antenna port. The output switch carries a
neutralization branch (an inductor in series with a DC-blocking MIM capacitor, from gate to
drain) that resonates its gate-drain capacitance, so a moving antenna load pulls the oscillator
very little. Every circuit is hand-written SPICE on the kit's sg13_lv devices, cap_cmim, rppd
and rhigh. Every inductor is a lumped model with a Q of 10 at 24.15 GHz.

The core (bias, buffer and output switch with its MIM capacitors) is drawn in `layout/core.py`,
passes the kit's DRC and LVS, and every row below is simulated with that core extracted. The
oscillator and the match stay schematic with the kit's junction areas and estimated wire loads.

```
            VDD                         VDD                       VDDPA
             |                           |                          |
  IREF ->[bias]---- VBP (tail gate)     L_buf 85p                  L_dc 97p
             |  VBN, VSW, VCAS           |                          |
             |                  Cin      |   Cc       L_n 340p  Cn   |     C_s   L_s 205p
  VTUNE ->[vco]--- TANKP ------||--[cascode]--||--+--ind--||-R-+---- D --+--||---ind---+--- RFOUT
  B2 B1 B0 ->|  -- TANKN ------||--[dummy]        |              |   |   |             |   50 ohm
  EN_OSC  -> |  L_tank 192p x2                  gate--0.76R-[switch 400u] C_sh 46f      C_p 161f
  EN_PA   ->[bias]                                  |              |   |   |             |
            VSS                                    VSS            VSS VSS VSS           VSS

  hak24e_core (drawn, 19161 um2): bias, buffer with its coupling and dummy, pa_switch with Cn and C_sh
  vco, match and every inductor stay schematic
```

## Results

Every figure below comes from `signoff run signoff/hak24e.toml` in a run of `.ci/run` on a clean
clone of revision 69d1eea (2026-12-23), at the four corners. The core is the extracted layout;
the oscillator, the match and the inductors are schematic. `signoff run signoff/core.toml` ends
SIGNOFF PASS on the drawn core (DRC, LVS, extraction, stability and the planted layout fault).
The combined run ends SIGNOFF OPEN: every binding transistor row is met, and what stays open
(the model, the control logic, their faults, the datasheet and a few design targets) is listed
in `signoff/pending`.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Carrier (GHz), code / VTUNE from the trim search | 24.05 to 24.25 | 24.153 (2 / 0.70 V) | 24.134 (1 / 0.78 V) | 24.145 (1 / 0.72 V) | 24.153 (3 / 0.69 V) |
| Output power (dBm) | at least 2 | 4.46 | 3.15 | 4.20 | 4.98 |
| Drain efficiency (%) | at least 20 | 39.1 | 31.9 | 39.0 | 40.9 |
| Peak switch drain voltage (V) | at most 1.4 at ff_cold | 0.87 | 0.73 | 0.80 | 0.96 |
| Total DC power (mW) | at most 45 at tt | 33.2 | 26.0 | 26.7 | 39.2 |
| Lowest carrier over VTUNE 0 to 1.2 V (GHz) | at most 24.05 | 23.932 | 23.972 | 23.882 | 23.944 |
| Highest carrier over VTUNE 0 to 1.2 V (GHz) | at least 24.25 | 24.602 | 24.698 | 24.634 | 24.578 |
| Shift into 2:1 VSWR (MHz), largest of four phases | at most 10 | 0.90 | 0.46 | 0.40 | 1.55 |
| Same shift with L_n removed (MHz), control | printed | 2.15 | 1.93 | 1.90 | 1.92 |
| Phase noise at 10 MHz, estimate (dBc/Hz) | at most -105 | -121.0 | -120.3 | -121.2 | -122.6 |
| Least K of the buffer, 1 to 40 GHz | above 1 | 2.44 | 3.18 | 2.83 | 2.02 |
| Least K of the output stage, 1 to 40 GHz | above 1 | 1.14 | 1.32 | 1.14 | 1.03 |
| Start-up to 90% amplitude (ns) | at most 5 | 0.90 | 1.98 | 1.53 | 0.49 |
| Largest Vgs / Vds of any MOS, 50 ohm (V) | at most 1.65 at ff_cold (own rows) | 1.57 | 1.43 | 1.48 | 1.61 |
| Largest Vgd of any MOS, 50 ohm (V) | at most 1.65 at ff_cold (own rows) | 1.42 | 1.28 | 1.33 | 1.50 |
| Largest Vgs / Vds of any MOS over the 2:1 loads (V) | at most 1.65 at ff_cold (own rows) | 1.57 | 1.43 | 1.48 | 1.61 |
| Supply pushing (MHz/V) | printed | -216 | -28 | -213 | -252 |
| S12 of the output stage at f0, with / without L_n (dB) | printed | -25.3 / -15.8 | -25.2 / -15.3 | -25.0 / -15.9 | -25.2 / -16.2 |
| S12 null of the output stage near f0 (GHz) | printed | 24.3 | 24.7 | 24.4 | 23.5 |

Ten fixed-seed mismatch samples at tt give at least 4.37 dBm, and every sample covers the
channel (lowest carrier at most 23.977 GHz, highest at least 24.569 GHz). The stretch rows at tt
are met: 39.1% drain efficiency and -121.0 dBc/Hz. The phase noise is an estimate in Leeson's
form from `.noise` at the oscillator's operating point, the loaded tank Q and the amplitude,
plus the FM noise of the 10 kohm tuning source through Kv (-125.4 and -123.0 dBc/Hz at tt);
ngspice has no periodic noise analysis. The drawn core measures 19161 um2. The layout is shown
in `docs/layout.png`.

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

`make layout` draws the core into `build/gds/hak24e_core.gds`, and `make extracted` writes
Magic's extraction with its fingers merged back into multi-finger devices
(`layout/merge_fingers.py`), which both configurations simulate. Magic's own netlist holds
each finger as a device and runs about 80 times slower in ngspice.

Longer sweeps stay out of CI and write their records in `docs/`: `make headroom` (operating
points of the bias and buffer at the four corners), `make crossings` (each block's shortest
bench at the crossings of the specification's ranges) and `make pull-step` (pull at 0.1 ps
against 0.2 ps).

On this machine (8 cores) a whole-circuit transient of 4 ns takes about 10 s, and the whole
of `.ci/run` on a clean clone took 14 minutes of wall time (94 CPU minutes, revision c540839),
against a CI limit of 120 minutes.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| tx | trim search for band code and VTUNE (short whole-circuit runs), then a 5 ns whole-circuit transient into 50 ohm, and two runs at VDD plus and minus 5% | f_ghz, pout_dbm, eff_pct, pdc_mw, vd_peak_v, largest Vgs, Vgd and Vds of every MOS, push_mhz_v |
| tune | code with the most margin to both channel edges, at VTUNE 0 and 1.2 V with a 0.2 ps step | fmin_ghz, fmax_ghz, code |
| pull | one trim into 50 ohm, then code and VTUNE held for 50 ohm (twice) and 100 ohm behind 50 ohm lines of 0, 45, 90 and 135 degrees, and the same loads again without L_n | shift_mhz, shift_noln_mhz, floor_mhz, stress over the loads |
| pn | trim, transient for f0 and amplitude, AC for the loaded tank, `.noise` for the excess noise factor, Kv from two runs for the tuning line's FM noise | pn_est_dbchz (an estimate) with its Leeson and tuning-line parts |
| stab | S-parameters of the buffer and of the output stage at their bias point, 1 to 40 GHz, K from scikit-rf | k_buffer_min, k_output_min, S12 at f0 with and without L_n, s12_null_ghz |
| start | EN_OSC edge from a kit standard-cell buffer, from fully disabled | t90_ns |

Every carrier bench starts the tank with the same seeded noise current, sized from the tank's
thermal noise. A measurement refuses to give a figure when the differential tank amplitude stays
under 0.1 V or fewer than 40 rising crossings follow settling, and start refuses an envelope that
is already above 10% of its final value at the enable edge. A tank that is not above the
floor at the end of the start run gets the 5.5 ns it was watched as a lower bound on t90, which fails the
5 ns row by value. Supplies come through 0.1 ohm, VTUNE
through 10 kohm, and the band and enable pins from `sg13g2_buf_4` cells.

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file: ind, vco, bias, buffer, pa_switch, hak24e_core, match and the top level hak24e |
| `layout/` | the core's layout script, the finger merge of its extraction and the extraction's own configuration |
| `mk/` | make targets of the layout and of the longer sweeps |
| `benches/` | the command benches, their shared modules (measure, trim, spice, netlist) and the sweep records |
| `tests/` | pytest tests, with our own inputs in `tests/cases/` |
| `signoff/` | the locked limits (copies of the lock), the configuration and the pending list |
| `docs/` | design failures, the review findings with their evidence, the sweep records, plots and the layout picture (`docs/layout.png`, made by `docs/plot_layout.py`) |
