# Design review findings

The plan was reviewed before design work started and eleven faults were found. The table keeps
each finding with the run or test that shows it closed, or says why it is still open. "CI" means
`signoff run signoff/hak24e.toml` at the four corners on the schematic.

| # | Failing case | Severity | Fix in the design | Evidence | State |
|---|---|---|---|---|---|
| R1 | L-section with its shunt arm at the drain can only present 50 ohm or more, so power falls below 2 dBm | high | `match` has the shunt arm across RFOUT and the series arm (1 pF, 205 pH) towards the drain | stab prints the parallel R and L that match presents to the drain at 24.15 GHz with the port in 50 ohm (19.9 ohm and 97.7 pH at tt). The planted fault `lsection_reversed` turns the section round; the model_match bench then sees 45 ohm at the drain and the model gives 0.77 dBm at tt, and signoff's fault check fails the row model_output_power | closed |
| R2 | Cgd counted in the class E shunt capacitance although L_n resonates it, so the drain rings near 70 GHz | high | C_sh (46 fF cap_cmim beside the extracted drain wiring) completes the shunt capacitance; L_n (320 pH since the wire loads) is sized for the operating Cgd | stab prints S12 of the output stage at 24.15 GHz with and without L_n; `docs/tx_waveforms_tt.png` shows the drain settling to the rail before the switch turns on | closed |
| R3 | DC-feed loss not in the budget, margin to 2 dBm nearly gone at ss_hot | high | two inductors in the output path; tx prints core and output-stage supply power | tx prints the DC feed's, the series arm's, the neutralization branch's and the switch's loss at every corner (datasheet, "Power and efficiency by block"); ss_hot gives 3.26 dBm | closed |
| R4 | Switch gate swing too small at ss_hot | high | cascode at 16 mA design current, 2 pF Cc (about 7x the gate at bias), gate bias 0.1 V above threshold | tx prints gate_swing_v at every corner in CI; output power at ss_hot is 3.26 dBm | closed for power; the 0.65 V swing target stays in the pending list (0.43 V at ss_hot) |
| R5 | Buffer DC-coupled to the tank follows the tank swing, not IREF | medium | cap_cmim coupling on both tank sides, gates biased from the mirror through rppd | tx prints ibuf_ma at every corner in CI | closed for the first cut |
| R6 | Band bank could not reach the fast corner | high | 11, 21 and 40 fF per side (about 1.6% a step), each code tunes about 3.7% over 0 to 1.2 V, typical at code 3 | tune prints the chosen code at every corner in CI, and `make crossings` covers the channel at all seven crossings | closed for coverage; at ff_worst_passives the trim sits at code 0, the end of the bank (pending list) |
| R7 | Pull loads of 0/90/180/270 degree lines give only real loads; a trim rerun per load hides the shift | high | 100 ohm behind 50 ohm lines of 0, 45, 90 and 135 degrees, one trim into 50 ohm held for all runs | pull prints the reflection of each load from an AC run (magnitude 1/3 at 0, -90, 180 and 90 degrees at tt) | closed |
| R8 | Integration error larger than the pulling limit | high | trap with a 0.2 ps maximum step in pull; the 50 ohm run is repeated through a matched line and the difference printed as floor_mhz | pull in CI prints floor_mhz (under 0.03 MHz); `make pull-step` (`docs/pull-step.md`) moved the largest shift by 0.036 MHz | closed |
| R9 | A dead oscillator passed start-up and gave frequencies | high | every carrier bench gets the same seeded noise kick; the measurements refuse a tank under 0.1 V or fewer than 40 crossings; start refuses an envelope already above 10% at the edge | tests/test_measure.py (dead tank, too few crossings, already running, never settling) | closed |
| R10 | Start-up set by the tail bias slewing, not by the tank | medium | the mirror always runs and EN_OSC closes a series PMOS in the tail | start in CI, ss_cold included | closed for the first cut |
| R11 | Switch gate oxide and buffer drain overstressed at ff_cold | high | tx and pull print vgs_peak_v, vgd_peak_v and vbuf_peak_v | the project's own rows hold the largest Vgs, Vgd and Vds of every MOS at 1.65 V at ff_cold into 50 ohm and 2:1 (1.62 V at most) | closed at the CI corners; the pair reaches 1.73 V at ss with 1.32 V in the crossings (pending list) |

## Review of the first cut

The first cut was reviewed as landed, and eight more findings came out of it. Figures marked
"hand run" come from plain ngspice decks outside signoff and are recorded in
`docs/failures.md`; "CI" means `signoff run signoff/hak24e.toml` at the four corners on the
extracted core, whose figures are in the README.

| # | Failing case | Severity | Fix in the design | Evidence | State |
|---|---|---|---|---|---|
| R12 | The 200 um switch limits output power whatever the drive | high | switch of 400 um in 5 um fingers, C_sh 46 fF beside the extracted drain wiring, L_n 320 pH, switch gate biased near the reference diode's Vgs from its own leg | tx in CI at every corner (output power, efficiency, peak drain); the switch alone with an ideal gate sine in a hand run | closed, see the README for the ss_hot margin |
| R13 | The bias chain leaves saturation at 1.08 V | high | the reference diode biases the buffer input directly and the switch gate through its own leg switched at VDD, which also brings the output stage up within about 30 ns of EN_PA; the cascode runs at 37 uA/um under a VCAS leg 30 mV below VDD | `make headroom` (`docs/headroom.md`), operating points at the four corners | closed for leg A and the buffer: leg A keeps 104 and 95 mV at ss_hot and ss_cold, M1 76 mV at ss_hot. The oscillator tail is in triode at the slow corners and the switch gate leg's PMOS keeps 15 mV at ss_hot (pending list) |
| R14 | The neutralization does not isolate; pulling comes through the buffer | high | L_n at the S12 null on the extracted core; RC filters on VSW, VBN and the reference side; a 75 fF MIM from the cascode node into the dummy input | stab prints s12_null_ghz and S12 at f0 with and without L_n; pull prints each shift with its control without L_n | closed: the control without L_n pulls at least twice as far at every corner (0.81 against 1.64 MHz at ff_cold). The S12 null sits at 24.0 to 24.8 GHz but at 22.8 GHz at ff_cold (pending list) |
| R15 | Off band switches see 1.72 V at ff_cold | high | each band bit is a differential switch whose off nodes sit at the tank common mode through rhigh | tx and pull print the largest Vgs, Vgd and Vds of every MOS, held at 1.65 V at ff_cold by the project's own rows | see the stress rows in the README |
| R16 | The phase-noise estimate leaves out the tuning line | medium | pn adds the FM noise of the 10 kohm VTUNE source through Kv from its own runs and prints each part | pn in CI | closed |
| R17 | Tuning reaches 24.25 GHz at ss_cold only at the rail | medium | the trim picks the code with the most margin to both channel edges; the varactor is AC-coupled with an NMOS and a PMOS so Kv stays within a factor of three; tune measures at 0.2 ps | tune in CI prints the code and both ends; `docs/crossings.md` | closed |
| R18 | Supply pushing is -1.24 GHz/V | medium | nothing that sets the frequency is biased from VDD: the tail sits on VDD with the enable switch in the pair source, the varactor is referred to VSS | tx prints push_mhz_v at every corner | closed, see the README |
| R19 | The second harmonic at the port is -16 dBc | medium | the shunt arm of the match is a series trap at twice the carrier (90 pH with 121 fF) | tx prints h2_dbc and h3_dbc at every corner in CI (README) | closed |

## Review of the signed-off design and of the plan beyond the specification

These findings came from a review of the signed-off design (R20 to R24) and of the plan that
goes past the specification (R25 to R29). R25 and R26 belong to the push-pull variant, which is
not built yet. "CI" means `signoff run` of the configuration named, on a clean clone, with the
oscillator and the core extracted; the figures are in the README.

| # | Failing case | Severity | Fix in the design | Evidence | State |
|---|---|---|---|---|---|
| R20 | The varactor gates see 1.68 V at VTUNE 1.2 V at ff_cold | high | varactor twice as wide against the same 97 fF coupling, so its gates swing about 0.58 of the tank instead of 0.66, and the feed-forward leg takes the tank down at the top supply | tune prints the stress of every device at VTUNE 0 and 1.2 V; rows stress_tune and stress_tune_slow_top at 1.6 V; no varactor is the largest figure at any corner | closed |
| R21 | The pair exceeds the kit's 1.6 V | high | supply feed-forward leg into leg A (XRFF1 to XPFO in bias), capped by XNFL | rows stress_50ohm, stress_vswr, stress_tune, stress_start at ff_cold, and the same at ss_hot and ss_cold with 1.32 V and 0.38 V, all at 1.6 V | partly: see signoff/pending for the rows over 1.6 V and for the 1.55 V window; attempts in docs/failures.md, "Oscillator stress at the kit's 1.6 V" |
| R22 | EN_PA low leaves the buffer running for 60 to 90 ns | high | XNCO pulls VCAS to VSS on ENB; hak24e_ctrl holds 3 cycles of off time after EN_PA falls and after reset, and raises ready 7 cycles after EN_PA | release bench (buffer current 10 ns after the edge, rows release_buffer and release_carrier_step); ctrl bench checks off time and ready count; sequence runs a release and a second request and judges the leak of both | closed |
| R23 | The model's power agrees by construction | high | every constant from block runs; the ideal finite-feed constants derived in benches/output_stage.py; a VDD and VDDPA term in R_ON; EN_PA delays from an output-stage pulse | model bench prints the error at the corner and at both ends of VDD and VDDPA, own rows model_vdd_low/high and model_vddpa_low/high at 1 dB | closed |
| R24 | Stress leaves out the bulk and the RF device card | medium | stress takes Vgb (held) and Vdb, Vsb (printed: the card's 1.6 V VDB also stands on its 3.3 V devices); rfmode=1 compared in hand runs | tests/test_measure.py; `make rfmode` and docs/failures.md, "The kit's RF card on the pair, buffer and switch": rfmode=1 models the RF cell's single gate feed, which our fingers do not have, so rfmode=0 stays the model of record | closed |
| R27 | The drawn tank loses the channel at ff with worst-case passives | high | the oscillator is drawn (13.6 fF a tank node, 0.02 fF apart), tanks re-centred at 179 pH on the extracted oscillator | own rows trim_code (code 1 to 6) and tune_range (range of the chosen code at least one band step and the channel) at every corner and over ten mismatch samples | closed at the CI corners; `make crossings` on ea4d7c6 trims at code 0 at ff_worst_passives and 7 at ss_best_passives, and four larger band steps traded the bank's ends for power at the weakest crossing (docs/failures.md, "Bank ends at the crossings against tank Q"; pending row crossings_bank_end) |
| R28 | An amplitude loop overshoots at enable | high | no loop: the feed-forward has no state to wind up | start prints the largest stress over the enable transient (rows stress_start, stress_start_slow_top) | see signoff/pending for the start stress at ss with 1.32 V |
| R29 | A loop's phase margin cannot come from an AC run | high | no loop, so no loop stability to show | none needed | not applicable |

## Review of the drawn oscillator and of the drive-margin plan

These findings came from a review of the revision with both active blocks drawn (R30 to R35) and
of the plan to repair them (R36 to R40). "CI" means `signoff run` on a clean clone with the
oscillator and the core extracted.

| # | Failing case | Severity | Fix in the design | Evidence | State |
|---|---|---|---|---|---|
| R30 | The tail gate's noise is frequency noise that pn does not count, about -115 dBc/Hz at tt | high | XRTG (5 kohm) and XCTG (about 10 pF of PMOS to VDD) filter the tail gate, which takes its noise from 21 to 5.8 nV/rtHz at 10 MHz, and pn counts the gate through Kvbp and the centre tap's own current noise: -126.9 and -135.5 dBc/Hz at tt | pn prints pn_tail_gate_dbchz and pn_tail_current_dbchz; tests/test_pn.py; docs/failures.md, "Tail gate filter and the bias path in pn" | closed |
| R31 | The model is judged only where R_ON was fitted | high | the model bench freezes one parameter set per corner from block runs, then judges supply pairs outside the fit set and a band code and VTUNE off the tank's grid; a point in the fit set is refused | model in CI (model_offfit at most 1 dB, model_offfit_target 0.5 dB stretch); tests/test_model.py | closed |
| R32 | The match and the top level carry no wire loads | high | plain capacitors from a floorplan estimate on every route between the blocks and inside the match; tank 172 pH, L_buf 78 pH, L_s 210 pH, trap 93 pH with 116 fF, L_n 320 pH | every row in CI; docs/failures.md, "Wire loads on the match and the top level" | closed |
| R33 | CI near its limit with a second variant to come | medium | each bench run leaves its CPU time and `docs/cpu_budget.py` tabulates it; `make signoff` prints each configuration's wall and CPU time. The sequence cannot be started first: signoff starts the benches in the order of the locked rows, whatever the configuration lists first (docs/failures.md, "CI: the sequence starts last") | docs/cpu-budget.md: 41 minutes and 272.0 CPU-minutes in the clean-clone run of a3d7143, against 45.6 and 294.8 on a6e8ab5 | open: the samples' pushing runs, the sequence's timeline and the release's carrier run are cut, and the wall time is within 45 minutes; the CPU time is not within 200, and the two trim savings and pull at 0.5 ps did not hold up (pending row ci_time) |
| R34 | Output power rests on the drive chain's exact capacitances | high | the element is found, not re-centred: `make by-finger` gives each RF device its by-finger form alone, and the switch's own gate capacitance costs 1.40 dB at tt (XM2 0.46, XM1 0.33, the pair and the dummy nothing). With all six by finger the power falls to 0.33 dBm at code 0, and buffer loads of 68 and 62 pH recover the by-finger form (1.51 and 2.13 dBm) but not the merged one, whose best lies at 78 pH | by_finger bench in CI (rows by_finger_power and by_finger_code_slow); docs/failures.md, "Drive chain by finger" and "Drive chain by finger: all six and the buffer load" | open (pending rows by_finger_margin, hak24e:by_finger_power, hak24e:by_finger_code_slow) |
| R35 | The rfmode=1 comparison used the merged form as its control | medium | none yet: the by-finger form now runs as fast as the merged one, but the comparison was not redone | pending row by_finger_margin | open |
| R36 | By-finger trim rows would fight the rows that stand | medium | the by_finger bench trims afresh and its rows stand at tt (power) and ss_hot (a code reaches the channel) alone, beside the merged rows, which stay the model of record | signoff/hak24e.toml, by_finger rows | closed for the form of the rows; the rows themselves are unmet (R34) |
| R37 | A tail filter kicks the start and counts noise twice | medium | about 10 pF of MOS capacitance holds the EN_OSC kick on the tail gate to 4 mV, against 50 mV on the unfiltered VBP, so no fast path was needed; CT counts only the tail's and the enable switch's own current noise | start at tt, ss_hot, ss_cold and ff_cold before and after (docs/failures.md, "Tail gate filter and the bias path in pn") | closed |
| R38 | Off-fit points that are fit points | high | the fit set is an explicit value of the bench and the judged points are checked against it | tests/test_model.py; model in CI | closed |
| R39 | A split sequence bench saves no wall time | medium | the sequence stays one deck | benches/sequence.py | closed for the split; its late start is R33's |
| R40 | Wire loads after the re-centring would undo it | medium | wire loads first, then L_tank, L_buf, the L-section, C_sh and L_n, in that order | docs/failures.md, "Wire loads on the match and the top level" | closed |

Lesser points:

| Point | Answer | Evidence |
|---|---|---|
| stab prints K alone; the output stage without L_n has K under 1 | stab prints the least mu beside K for the buffer, the output stage and the stage without L_n, with their frequencies; own rows hold mu above 1 for the buffer and the output stage | stab in CI; tests/test_stab.py. The stage without L_n is potentially unstable (K 0.6 to 0.8), which the pull control accepts: it runs only as a comparison |
| L_p missing from the tx power split | tx prints loss_trap_mw and takes it out of the switch's figure | tests/test_carrier.py |
| match and top level carry no estimated wire loads | mended: see R32 above | CI |
| dummy input loads tank N unlike the active input | not mended: the dummy still has drain and source at VSS | open |
| XDREF is one 1.6 um finger against M1's 2 um fingers, in another block | not mended: a 2 um reference finger at 100 uA runs the buffer at 50 uA/um (12 mA) unless M1 grows by a quarter, which loads tank P further | open |
| start runs code 3 at 0.6 V everywhere | start trims at each corner first | start in CI prints code and VTUNE |
| tx reads its carrier at 0.5 ps | tx's main run is at 0.2 ps | benches/carrier.py |
| pn leaves out the varactors' bias resistors | pn prints pn_bias_dbchz and adds it | pn in CI; tests/test_pn.py |
| stale sizes in this table and the vco header | R2, R6 and R19 above and the vco header are up to date | this file, cells/vco.sp |
| a reset during transmit drops both enables at once | the off time also counts from reset | ctrl bench |
| `cells/buffer.sp` calls the dummy input a balanced load | the comment now says that the dummy loads tank N with about twice the active input's capacitance | cells/buffer.sp; pending row dummy_input |
| the README's CI limit and the pending row's 45 min differ | both name 45 minutes of wall time on eight cores and 200 CPU-minutes | README, signoff/pending |
| LEF abstracts of the drawn blocks | `make lef` writes both from the GDS with Magic; the lef check of core and vco judges them | `signoff run` of core and vco in CI |
