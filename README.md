# hak24e

hak24e is a 24 GHz transmit source for an automotive and ISM-band radar chip on IHP SG13G2. A
cross-coupled LC oscillator drives a cascode buffer, the buffer switches a class E output stage,
and an L-section match delivers the carrier to a 50 ohm antenna port. The output switch carries a
neutralization branch (an inductor in series with a DC-blocking MIM capacitor, from gate to
drain) that resonates its gate-drain capacitance, so a moving antenna load pulls the oscillator
very little. The shunt arm of the match is a series trap at twice the carrier, so the second
harmonic is shorted at the port. Every circuit is hand-written SPICE on the kit's sg13_lv
devices, cap_cmim, rppd and rhigh. Every inductor is a lumped model with a Q of 10 at 24.15 GHz.
The control logic hak24e_ctrl (SystemVerilog, through the kit's stock OpenROAD flow) sequences
the enables, and the real-number model hak24e_model maps tuning voltage, band, supplies and
enables to carrier, output power and efficiency.

The core (bias, buffer and output switch with its MIM capacitors) is drawn in `layout/core.py`
and the oscillator in `layout/vco.py`, and `signoff/hak24e.toml` simulates both extracted. The
match stays schematic with the kit's junction areas. A supply feed-forward leg in the bias takes
the oscillator tail's current down as VDD rises, so the pair stays near the kit's 1.6 V rating
at the top supply, and EN_PA low pulls the cascode gate to VSS, so the buffer stops within a few
nanoseconds. The oscillator's own sign-off is `signoff/vco.toml`. The datasheet is
`docs/datasheet.md`.

```
            VDD                         VDD                       VDDPA
             |                           |                          |
  IREF ->[bias]---- VBP (tail gate)     L_buf 78p                  L_dc 97p
             |  VBN, VCAS                |                          |
             |  VSW (own leg)   Cin      |   Cc       L_n 320p  Cn   |     C_s   L_s 210p
  VTUNE ->[vco]--- TANKP ------||--[cascode]--||--+--ind--||-R-+---- D --+--||---ind---+--- RFOUT
  B2 B1 B0 ->|  -- TANKN ------||--[dummy]        |              |   |   |             |   50 ohm
  EN_OSC  -> |  L_tank 172p x2                  gate--0.76R-[switch 400u] C_sh 46f     L_p 93p
  EN_PA   ->[bias]                                  |              |   |   |             |
            VSS                                    VSS            VSS VSS VSS          C_p 116f
                                                                                        |
  request, band  ->[hak24e_ctrl]-> EN_OSC, EN_PA, B2..B0                               VSS

  hak24e_core (drawn, 21988 um2): bias, buffer with its coupling and dummy, pa_switch with Cn and C_sh
  vco (drawn, 6487 um2): pair, tail with its gate filter and 2f0 trap, enable, varactor and band bank
  match and every inductor stay schematic, with estimated wire loads between the blocks;
  hak24e_ctrl is placed and routed by the stock flow
```

## Results

Every figure below comes from a run of `.ci/run` on a clean clone of revision a3d7143, at the four
corners, with the oscillator and the core extracted; the match and the inductors are schematic
with estimated wire loads, and the model's figures are the model's. The table is printed by
`docs/results.py` from that run's folders. `signoff/core.toml` and `signoff/vco.toml` end SIGNOFF
PASS on the two drawn blocks (DRC, LVS, extraction, LEF, stability or start-up, and each planted
layout fault). `signoff/hak24e.toml` ends SIGNOFF OPEN: every row of the specification and every
own row but two is met, and all three planted faults are caught. The two open rows are our own
and judge the drive chain with its six RF devices finger by finger (below). They stand in
`signoff/pending` with the other design targets that are not met, and CI prints that list.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Carrier (GHz), code / VTUNE from the trim search | 24.05 to 24.25 | 24.146 (3 / 0.52 V) | 24.163 (1 / 0.60 V) | 24.146 (1 / 0.63 V) | 24.147 (5 / 0.56 V) |
| Output power (dBm) | at least 2 | 4.05 | 2.75 | 3.82 | 4.55 |
| Drain efficiency (%) | at least 20 (30 at tt, stretch) | 35.3 | 29.6 | 36.4 | 36.2 |
| Peak switch drain voltage (V) | at most 1.4 at ff_cold | 0.84 | 0.72 | 0.79 | 0.91 |
| Total DC power (mW) | at most 45 at tt | 31.1 | 26.1 | 26.8 | 34.3 |
| Differential tank amplitude (V) | printed | 1.10 | 1.11 | 1.28 | 0.99 |
| Lowest carrier over VTUNE 0 to 1.2 V (GHz) | at most 24.05 | 23.754 | 23.826 | 23.761 | 23.846 |
| Highest carrier over VTUNE 0 to 1.2 V (GHz) | at least 24.25 | 24.578 | 24.687 | 24.639 | 24.660 |
| Tune code's range less a band step and the channel (GHz) | at least 0 (own row) | 0.360 | 0.347 | 0.370 | 0.373 |
| Shift into 2:1 VSWR (MHz), largest of four phases | at most 10 | 0.36 | 0.48 | 0.26 | 0.38 |
| Same shift with L_n removed (MHz), control | printed | 2.23 | 2.03 | 2.02 | 2.19 |
| Phase noise at 10 MHz, estimate (dBc/Hz) | at most -105 (-112 at tt, stretch) | -117.1 | -116.7 | -118.6 | -118.5 |
| Least K of the buffer, 1 to 40 GHz | above 1 | 2.56 | 3.31 | 2.93 | 2.13 |
| Least K of the output stage, 1 to 40 GHz | above 1 | 1.49 | 1.75 | 1.41 | 1.25 |
| Least mu of the output stage, 1 to 40 GHz | above 1 (own row) | 1.017 | 1.021 | 1.021 | 1.007 |
| S12 null of the output stage near f0 (GHz) | printed | 24.9 | 25.8 | 25.6 | 23.5 |
| Start-up to 90% amplitude (ns) | at most 5 | 1.09 | 2.45 | 1.37 | 0.79 |
| Model output power error (dB, model) | at most 1 | 0.11 | 0.21 | 0.15 | 0.02 |
| Largest model error off its fit set (dB, model) | at most 1 (own row) | 0.12 | 0.18 | 0.17 | 0.05 |
| Largest held stress of any MOS, 50 ohm (V) | at most 1.6 (own rows) | 1.344 | 1.434 | 1.499 | 1.336 |
| Same at 1.32 V and 0.38 V (V) | at most 1.6 (own rows) |  | 1.426 | 1.485 |  |
| Largest held stress over the 2:1 loads (V) | at most 1.6 (own rows) | 1.344 | 1.434 | 1.499 | 1.336 |
| Largest held stress at VTUNE 0 and 1.2 V (V) | at most 1.6 (own rows) | 1.474 | 1.499 | 1.539 | 1.428 |
| Same at 1.32 V and 0.38 V (V) | at most 1.6 (own rows) |  | 1.494 | 1.525 |  |
| Largest held stress over the EN_OSC edge (V) | at most 1.6 (own rows) | 1.388 | 1.465 | 1.532 | 1.375 |
| Same at 1.32 V and 0.38 V (V) | at most 1.6 (own rows) |  | 1.474 | 1.535 |  |
| Port power after the logic's sequence (dBm) | at least 2 (own row) | 4.10 | 2.79 | 3.87 | 4.60 |
| Leak before EN_PA, worse of two requests (dB) | at least 30 (own row) | 50.7 | 50.9 | 50.4 | 51.1 |
| H2 / H3 at the port (dBc) | printed | -44.6 / -44.2 | -40.5 / -44.3 | -39.8 / -39.7 | -36.0 / -49.3 |

"Held stress" is the largest of |Vgs|, |Vgd|, |Vds| and |Vgb| of every MOS; at every corner it
is the pair's gate against the substrate, its single-ended tank peak. "Same at 1.32 V" is the
slow corner with both supplies at the top of their ranges.

Ten fixed-seed mismatch samples at tt (mirror, switch, band capacitor and pair matching, all extracted) give 3.8228 to 4.3291 dBm, every sample trims at code 3 and covers the channel (lowest carrier at most 23.794 GHz, highest at least 24.494 GHz), with at least 0.327 GHz of range past one band step and the channel. The stretch rows at tt (drain efficiency and phase noise) are met. The phase noise is an estimate in Leeson's form from `.noise` at the oscillator's
operating point, the loaded tank Q and the amplitude, plus the FM noise that reaches the carrier
through its control nodes: the 10 kohm tuning source and the varactors' two 5 kohm bias resistors
through Kv, the tail gate behind its 5 kohm and 10 pF filter through Kvbp, and the own current
noise of the tail and the enable switch through the centre tap. ngspice has no periodic noise
analysis. The datasheet gives each part.

The model is judged at points where none of its parameters were taken: two supply pairs of the
3 by 3 grid off its fit set and a band code beside the trim code at VTUNE 0.45 V. Its largest
error there is 0.18 dB.

With the pair, the buffer's three devices and the switch written finger by finger (ng=1 on the
same card, the other legal netlist of the same layout), the trim at tt falls to code 0 and the
output power to 0.40 dBm, against 2 dBm in our own row, and at ss_hot the trim's second run
(code 4 at VTUNE 1.2 V) had not started by 4 ns. The switch's own gate capacitance carries most of
the loss, through the buffer's resonance at BUFD, and no buffer load serves both forms
(`docs/failures.md`, "Drive chain by finger: all six and the buffer load").

The control logic passes its self-checking testbench in Icarus and Verilator with 0 failures and
shows 0 unknown outputs after reset. It holds EN_OSC low for at least 30 ns after EN_PA falls or
a reset ends, and raises ready 70 ns after EN_PA. Through the stock OpenROAD flow it routes with
0 violations, and its worst slack with 5% derate is 0.294 ns at the slow Liberty and
0.124 ns at the fast one. In the sequence bench the logic runs in d_cosim beside the
transistors through a first request, a release and a second request with the neighbouring band:
the port power after the sequence is 4.10, 2.79, 3.87, 4.60 dBm at tt, ss_hot, ss_cold and ff_cold, ready
comes at least 31.3 ns after the port reaches 90% of its power, and before EN_PA the
port stays at least 50.4 dB under its final power in both requests. With EN_PA falling,
the buffer's current is under 0.24% of its on value 10 ns later, and the carrier moves by
at most 34 MHz between EN_PA low and high at the held trim.

`make crossings` ran on revision ea4d7c6, before the tail-gate filter (`docs/crossings.md`). It
trims at the bank's ends at the two crossings with the passives against the transistors (code 0
at ff_worst_passives, code 7 at ss_best_passives) and gives 1.72 dBm at ss_best_passives; those
stand in `signoff/pending`. Larger band steps moved both crossings inside the bank but cost power
at ss_best_passives. The drawn core measures 21988 um2 and the drawn oscillator
6487 um2. The layouts are shown in `docs/layout.png` and `docs/vco_layout.png`.


## Running it

The sign-off is `signoff`, installed on the machine (read `signoff help`). Only its last line
SIGNOFF PASS is signed off. While design targets beyond the specification stay unmet it ends
SIGNOFF OPEN, with each of them in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | the main job: tx at the typical corner (trim search, then one whole-circuit transient into 50 ohm) |
| `make check` | the tests of our own measurements, trim search, stability and phase-noise arithmetic, model and logic benches (pytest) |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `bash .ci/run` | what CI runs: installs, `make check`, `make signoff`, then prints `signoff/pending` |

`make setup` (called by the others) makes a Python virtual environment in `build/venv` with
numpy, scikit-rf, pytest and matplotlib. ngspice 45, Icarus Verilog, Verilator, Yosys, OpenROAD
with the flow scripts under `$FLOW_HOME`, KLayout, Magic, netgen, the IHP SG13G2 kit under
`$PDK_ROOT` and `signoff` are taken from the machine.

One bench at one corner, while designing: `signoff sim signoff/hak24e.toml BENCH --corner tt
--samples 0`, with BENCH one of tx, tune, pull, start, pn, stab, model, model_match, sequence,
release, by_finger, ctrl and flow (`make ctrl` and `make flow` run the last two).

`make layout` draws the core into `build/gds/hak24e_core.gds`, and `make extracted` writes
Magic's extraction with its fingers merged back into multi-finger devices
(`layout/merge_fingers.py`), which both configurations simulate. Magic's own netlist holds
each finger as a device and runs about 80 times slower in ngspice. `make vco-layout`, `make
vco-extracted` and `make vco-plot` do the same for the oscillator, and `make vco-caps` prints
the extracted capacitance of its tank nodes.

`make lef` writes the abstracts that the level above places, `build/lef/hak24e_core.lef` and
`build/lef/vco.lef`, from the drawn GDS with Magic's `lef write` (`layout/lef.tcl`). Each block is
a macro of class BLOCK whose pins are its port labels, on the metal of their own nets, and every
other shape is hidden under obstructions. `make signoff` builds them first, and the lef check of
`signoff/core.toml` and `signoff/vco.toml` compares each with its layout.

Longer sweeps stay out of CI and write their records in `docs/`: `make headroom` (operating
points of the bias, the buffer and the oscillator tail at the four corners), `make crossings`
(each block's shortest bench at the crossings of the specification's ranges) and `make
pull-step` (pull at 0.1 ps against 0.2 ps). `make by-finger` runs tx at tt with each of the six RF
devices left finger by finger in turn (`layout/merge_fingers.py --by-finger XSW`), then all six,
and writes its table into "Drive chain by finger" in Design failures. `make curves` sweeps every band code over VTUNE at
tt, and `make plots` draws the datasheet's plots from it and from the last `make signoff`.

On this machine (8 cores) a whole-circuit transient of 4 ns takes about 10 s. The whole of
`.ci/run` on a clean clone of a3d7143 took 41 minutes of wall time, and its three sign-off runs
272.0 CPU-minutes (hak24e 270.0 in 39 minutes, core 0.5, vco 1.5), against our targets of 45
minutes on eight cores and 200 CPU-minutes, so that a two-core machine lands within CI's 120
minutes. The CPU target is not met (`signoff/pending`, ci_time). `make signoff` prints each
configuration's wall and CPU time, and `docs/cpu-budget.md` breaks the CPU time down by bench.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| tx | trim search for band code and VTUNE (short whole-circuit runs), then a 5 ns whole-circuit transient into 50 ohm, and at the corners two runs at VDD plus and minus 5% | f_ghz, pout_dbm, eff_pct, pdc_mw, vd_peak_v, largest Vgs, Vgd and Vds of every MOS, push_mhz_v, DC power of each block, the output stage's losses, h2_dbc, h3_dbc |
| tune | code with the most margin to both channel edges, at VTUNE 0 and 1.2 V with a 0.2 ps step | fmin_ghz, fmax_ghz, code |
| pull | one trim into 50 ohm, then code and VTUNE held for 50 ohm (twice) and 100 ohm behind 50 ohm lines of 0, 45, 90 and 135 degrees, and the same loads again without L_n | shift_mhz, shift_noln_mhz, floor_mhz, stress over the loads |
| pn | trim, transient for f0 and amplitude, AC for the loaded tank, `.noise` for the excess noise factor, Kv from two runs for the FM noise of the tuning line and of the varactors' bias resistors (`.noise` of copies of each at 10 MHz), Kvbp from two runs with the tail gate offset and df/dI from a current injection at the centre tap for the bias path | pn_est_dbchz (an estimate) with its Leeson, tuning-line, bias-resistor, tail-gate and centre-tap parts |
| stab | S-parameters of the buffer, of the output stage and of the output stage without L_n (as in the pull control) at their bias point, 1 to 40 GHz, K from scikit-rf and the lower of source and load mu | least K and mu of each with their frequencies, S12 at f0 with and without L_n, s12_null_ghz |
| start | EN_OSC edge from a kit standard-cell buffer, from fully disabled | t90_ns |
| start in `signoff/vco.toml` | the plain deck `benches/vco_start.sp`: the oscillator with its tank inductors and the core's buffer inputs as its load, EN_OSC from `sg13g2_buf_4` at 0.3 ns, code 3, VTUNE 0.6 V and a 0.09 fC kick; its own `meas` lines | t90_ns, amplitude_v |
| model | block runs give the model's parameters (vco, the match's AC run, the switch's DC and AC runs, the buffer driven at the tank's level at both ends of VDD, an EN_PA pulse on the output stage); the model runs in Icarus and Verilator; once the parameters are set, whole-circuit runs at the same trim are the reference at the pairs R_ON is taken at (the corner's supplies and each end of VDD and VDDPA), and off the fit set at two more supply pairs of the 3 by 3 grid and at a band code beside the trim code at VTUNE 0.45 V | pout_err_db, pout_err_vdd_low_db, pout_err_vdd_high_db, pout_err_vddpa_low_db, pout_err_vddpa_high_db, pout_err_worst_db, pout_err_offfit_worst_db, f_err_offfit_band_mhz |
| model_match | the same block runs for the output stage at code 3 and VTUNE 0.6, without a trim or a whole-circuit run, through the model | pout_model_dbm |
| sequence | the whole circuit in ngspice with hak24e_ctrl in d_cosim (Icarus), from reset through a request, a release and a second request with the neighbouring band code, each to a settled carrier | leak_db and ready_margin_ns (worse of the two requests), pout_final_dbm, off_ns, t90_after_en_pa_ns of each request |
| release | trim, then EN_PA falling with EN_OSC high, and the carrier with EN_PA held low at the same code and VTUNE against the trim's last run, which holds EN_PA high | ibuf_10ns_pct, buffer and VDD current before and 10 and 30 ns after the edge, step_abs_mhz |
| by_finger | tx's trim and 5 ns run with the pair, the buffer's three devices and the switch left as ng=1 fingers with m in the extracted blocks (`benches/fingers.py`), without the pushing runs | pout_dbm, code and the rest of tx's figures |
| ctrl | self-checking testbench of hak24e_ctrl around the model in Icarus and Verilator, and the reset test in Icarus | failures, reset_unknowns, off_shortest_ns, ready_shortest_ns |
| flow | hak24e_ctrl through the stock OpenROAD flow (ihp-sg13g2), then OpenSTA at the slow and fast Liberty with 5% derate | slack_slow_ns, slack_fast_ns, route_violations |

Every carrier bench starts the tank with the same seeded noise current, sized from the tank's
thermal noise. A measurement refuses to give a figure when the differential tank amplitude stays
under 0.1 V or fewer than 40 rising crossings follow settling, and start refuses an envelope that
is already above 10% of its final value at the enable edge. A tank that is not above the
floor at the end of the start run gets the 5.5 ns it was watched as a lower bound on t90, which fails the
5 ns row by value. Supplies come through 0.1 ohm, VTUNE
through 10 kohm, and the band and enable pins from `sg13g2_buf_4` cells.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| oscillator enable with its polarity swapped, in the schematic and the layout's device table | `tests/faults/enable_polarity.patch` | start-up (start) |
| L-section turned round, its shunt arm at the drain | `tests/faults/lsection_reversed.patch` | the model's output power from the match run (model_match) |
| EN_PA raised a cycle before the settle count ends | `tests/faults/early_en_pa.patch` | the control logic's bench (ctrl) |
| one via missing on the switch source strap | `tests/faults/switch_source_via.patch` | LVS of the core (`signoff/core.toml`) |
| one finger of the pair with its gate on its own drain's tank node | `tests/faults/pair_gate.patch` | LVS of the oscillator (`signoff/vco.toml`) |

## Files

| Path | Contents |
|---|---|
| `cells/` | one block a file: ind, vco, bias, buffer, pa_switch, hak24e_core, match and the top level hak24e |
| `layout/` | the layout scripts of the core and the oscillator with their shared primitives (`layout/draw.py`), the finger merge of the extraction, the extraction's own configuration, the tank nodes' capacitance (`layout/net_caps.py`) and the Magic script of the LEF abstracts |
| `rtl/` | hak24e_ctrl |
| `model/` | hak24e_model |
| `tb/` | the testbenches of hak24e_ctrl, and its wrapper for d_cosim |
| `flow/` | the OpenROAD flow script of hak24e_ctrl, its constraints and timing script |
| `mk/` | make targets of the layout, the logic, the datasheet plots and the longer sweeps |
| `benches/` | the command benches, their shared modules (measure, trim, spice, netlist) and the sweep records |
| `tests/` | pytest tests, with our own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits (copies of the lock), the configurations and the pending list |
| `docs/` | the datasheet, design failures, the review findings with their evidence, the sweep records, and the plots with their generators (`docs/plots.py`, `docs/plot_tx.py`, `docs/plot_layout.py`, `docs/area.py`) |
