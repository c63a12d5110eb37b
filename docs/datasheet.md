# hak24e datasheet

hak24e is a 24 GHz transmit source for an automotive and ISM-band radar on IHP SG13G2. A
cross-coupled NMOS LC oscillator with a MOS varactor and a 3-bit band bank drives a cascode
buffer, the buffer switches a 400 um class E output stage, and an L-section match presents about
20 ohm to the switch from the 50 ohm antenna port. An inductor in series with a DC-blocking MIM
capacitor, from the switch gate to its drain, resonates the switch's gate-drain capacitance near
the carrier, so the antenna load reaches the oscillator far less. The match's shunt arm is a series
trap at twice the carrier, which looks like 161 fF at 24.15 GHz and shorts the second harmonic.
The control logic hak24e_ctrl sequences the enables and holds the band code.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. The results table comes from `signoff run
signoff/hak24e.toml` in `.ci/run` on a clean clone of revision a6e8ab5, with the oscillator and
the core extracted and the match and the inductors schematic with estimated wire loads. The
sections after it were not regenerated on that revision: the model table and the logic come
from 6efc75f, before the wire loads, and the sections on power by block,
phase noise by part, pulling, crossings and the plots still hold revision 449b9a2, whose
oscillator was schematic with estimated wire loads and whose tanks were 192 pH; each says so.

## Operating conditions

| Quantity | Range | Typical |
|---|---|---|
| Core supply VDD | 1.08 to 1.32 V | 1.2 V |
| Output-stage supply VDDPA | 0.34 to 0.38 V | 0.36 V |
| Temperature | -40 to 105 C | 27 C |
| Reference current into IREF | 100 uA | 100 uA |
| Tuning voltage VTUNE, from a 10 kohm source | 0 to 1.2 V | set by the loop |
| Load at RFOUT | 50 ohm, up to 2:1 VSWR at any phase | 50 ohm |
| Control clock | 100 MHz | 100 MHz |

The corners of sign-off are tt (1.2 V, 0.36 V, 27 C), ss_hot (1.08 V, 0.34 V, 105 C), ss_cold
(1.08 V, 0.34 V, -40 C) and ff_cold (1.32 V, 0.38 V, -40 C). The slow corners take the kit's
worst-case resistors and capacitors, the fast one its best case. Every inductor is a lumped
model with a Q of 10 at 24.15 GHz.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | core supply of oscillator, buffer and bias |
| VDDPA | supply | output stage, through the 97 pH DC feed |
| VSS | ground | common ground |
| IREF | input | 100 uA reference current, mirrored into every bias leg |
| VTUNE | input | varactor control, 0 to 1.2 V; frequency falls as VTUNE rises |
| B2, B1, B0 | input | band code, binary, code 0 is the highest band |
| EN_OSC | input | oscillator enable, active high |
| EN_PA | input | buffer and output-stage bias enable, active high |
| RFOUT | output | 50 ohm antenna port |

hak24e_ctrl drives EN_OSC, EN_PA and the band pins from its own inputs.

| Pin of hak24e_ctrl | Direction | Function |
|---|---|---|
| clk | input | 100 MHz reference clock |
| rst_n | input | asynchronous reset, active low |
| request | input | transmit request, asynchronous to clk |
| band_pins[2:0] | input | band code, captured when a request is accepted |
| settle_cycles[7:0] | input | clock cycles from EN_OSC to EN_PA (0 counts as 1) |
| en_osc, en_pa | output | to EN_OSC and EN_PA |
| ready | output | high from READY_CYCLES after EN_PA until release, never while EN_PA is low |
| band[2:0] | output | to B2, B1 and B0; changes only while EN_PA is low |

## Results against the specification

From the CI run of a6e8ab5 (extracted oscillator and core; match and inductors schematic with
estimated wire loads; the model's rows are the model's).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Carrier (GHz), code / VTUNE from the trim search | 24.05 to 24.25 | 24.148 (3 / 0.52 V) | 24.164 (1 / 0.60 V) | 24.147 (1 / 0.63 V) | 24.148 (5 / 0.56 V) |
| Output power (dBm) | at least 2 | 4.03 | 2.74 | 3.81 | 4.53 |
| Drain efficiency (%) | at least 20 (30 at tt, stretch) | 35.2 | 29.6 | 36.4 | 36.0 |
| Peak switch drain voltage (V) | at most 1.4 at ff_cold | 0.83 | 0.72 | 0.79 | 0.91 |
| Total DC power (mW) | at most 45 at tt | 30.9 | 26.1 | 26.7 | 34.1 |
| Differential tank amplitude (V) | printed | 1.10 | 1.11 | 1.28 | 0.98 |
| Lowest carrier over VTUNE 0 to 1.2 V (GHz) | at most 24.05 | 23.755 | 23.826 | 23.762 | 23.848 |
| Highest carrier over VTUNE 0 to 1.2 V (GHz) | at least 24.25 | 24.580 | 24.686 | 24.640 | 24.663 |
| Tune code's range less a band step and the channel (GHz) | at least 0 (own row) | 0.360 | 0.346 | 0.370 | 0.373 |
| Shift into 2:1 VSWR (MHz), largest of four phases | at most 10 | 0.35 | 0.47 | 0.25 | 0.37 |
| Same shift with L_n removed (MHz), control | printed | 2.23 | 2.03 | 2.02 | 2.19 |
| Phase noise at 10 MHz, estimate (dBc/Hz) | at most -105 (-112 at tt, stretch) | -117.6 | -116.8 | -118.9 | -119.1 |
| Least K of the buffer, 1 to 40 GHz | above 1 | 2.56 | 3.31 | 2.93 | 2.13 |
| Least K of the output stage, 1 to 40 GHz | above 1 | 1.49 | 1.75 | 1.41 | 1.25 |
| Least mu of the output stage, 1 to 40 GHz | above 1 (own row) | 1.017 | 1.021 | 1.021 | 1.007 |
| S12 null of the output stage near f0 (GHz) | printed | 24.9 | 25.8 | 25.6 | 23.5 |
| Start-up to 90% amplitude (ns) | at most 5 | 0.98 | 2.42 | 1.34 | 0.61 |
| Model output power error (dB, model) | at most 1 | 0.11 | 0.21 | 0.15 | 0.03 |
| Largest model error off its fit set (dB, model) | at most 1 (own row) | 0.12 | 0.18 | 0.17 | 0.05 |
| Largest held stress of any MOS, 50 ohm (V) | at most 1.6 (own rows) | 1.369 | 1.440 | 1.520 | 1.337 |
| Same at 1.32 V and 0.38 V (V) | at most 1.6 (own rows) |  | 1.444 | 1.521 |  |
| Largest held stress over the 2:1 loads (V) | at most 1.6 (own rows) | 1.369 | 1.440 | 1.520 | 1.337 |
| Largest held stress at VTUNE 0 and 1.2 V (V) | at most 1.6 (own rows) | 1.475 | 1.498 | 1.556 | 1.428 |
| Same at 1.32 V and 0.38 V (V) | at most 1.6 (own rows) |  | 1.496 | 1.559 |  |
| Largest held stress over the EN_OSC edge (V) | at most 1.6 (own rows) | 1.418 | 1.460 | 1.546 | 1.375 |
| Same at 1.32 V and 0.38 V (V) | at most 1.6 (own rows) |  | 1.477 | 1.593 |  |
| Port power after the logic's sequence (dBm) | at least 2 (own row) | 4.10 | 2.78 | 3.86 | 4.59 |
| Leak before EN_PA, worse of two requests (dB) | at least 30 (own row) | 50.4 | 50.9 | 50.3 | 50.2 |
| H2 / H3 at the port (dBc) | printed | -44.6 / -44.3 | -40.5 / -44.4 | -39.9 / -39.7 | -36.0 / -49.8 |

Ten fixed-seed mismatch samples at tt (mirror, switch, band capacitor and pair matching, all
extracted) give at least 3.81 dBm, and every sample trims at code 3 and covers the channel
(lowest carrier at most 23.769 GHz, highest at least 24.487 GHz). Both stretch rows at tt are
met. The stress over the EN_OSC edge at ss_cold with 1.32 V (1.593 V) meets our own 1.6 V row by
7 mV.

The real-number model (model) agrees with the whole circuit (extracted) within the specification's
1 dB at every corner, from the CI run of 6efc75f. No constant is fitted to a whole-circuit run. Its parameters come from block runs at the same corner in the model bench,
and it runs in Icarus Verilog and in Verilator with the same result.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Output power, whole circuit (dBm, extracted) |  | 4.11 | 2.81 | 3.88 | 4.57 |
| Output power, model (dBm, model) |  | 4.18 | 2.98 | 4.00 | 4.57 |
| Model error at the corner, larger of Icarus and Verilator (dB) | at most 1 | 0.07 | 0.17 | 0.12 | 0.00 |
| Worst model error at the corner and at both ends of VDD and VDDPA, trim held (dB) | at most 1 (own rows) | 0.08 | 0.17 | 0.12 | 0.03 |
| Carrier, model (GHz, model) |  | 24.143 | 24.161 | 24.153 | 24.145 |
| Drain efficiency, model (%, model) |  | 33.1 | 25.6 | 32.5 | 35.8 |
| Output power of the model from the block runs alone at code 3 and 0.6 V (dBm, model) | at least 2 (own row) | 4.19 | 2.94 | 4.04 | 4.54 |

### Crossings

`make crossings` on revision 449b9a2 (extracted, docs/crossings.md) runs start, stab, tune and tx
at seven crossings of the specification's ranges. Every binding row holds at all seven. Two of
our own rows are missed: the oscillator pair sees 1.72 V and 1.73 V at ss with 1.32 V, above the
1.65 V that those rows hold at ff_cold, and at ff_worst_passives the trim takes code 0, the top
of the bank, which still covers the channel with 0.23 GHz on each side.

| Crossing | Band code | Output power (dBm) | Efficiency (%) | Tuning range (GHz) | Least K | t90 (ns) |
|---|---|---|---|---|---|---|
| ss_cold_top | 1 | 5.46 | 39.8 | 23.844 to 24.532 | 1.28 | 0.82 |
| ss_hot_top | 1 | 4.73 | 35.0 | 23.943 to 24.590 | 1.58 | 1.40 |
| ff_hot_low | 4 | 2.87 | 30.7 | 23.831 to 24.439 | 1.57 | 1.20 |
| ss_best_passives | 5 | 2.61 | 30.2 | 23.884 to 24.555 | 1.42 | 1.65 |
| ff_worst_passives | 0 | 5.41 | 39.2 | 23.815 to 24.477 | 1.35 | 0.53 |
| sf | 3 | 4.42 | 37.8 | 23.676 to 24.325 | 1.36 | 0.95 |
| fs | 2 | 4.37 | 37.8 | 23.832 to 24.491 | 1.35 | 0.94 |

## Power and efficiency by block

The tx run splits the DC power by the current each block draws: the oscillator through the tank
pair, the buffer through its load inductor, and the bias and enable inverters take the rest of
the core supply. At the drain every path but the switch is measured (the DC feed's and the series
arm's loss from their currents, the share of the neutralization branch that the drain supplies,
the port), so the switch's dissipation is what the balance leaves. The shunt arm is a series trap
(90 pH and a MIM capacitor). tx prints its inductor's loss apart as loss_trap_mw, but in the runs
below it is still inside the switch's figure. All figures are extracted, from the tx runs of 449b9a2.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Oscillator (mW) |  | 5.89 | 4.36 | 4.47 | 7.02 |
| Buffer (mW) |  | 20.14 | 15.29 | 15.50 | 24.07 |
| Bias and enable inverters (mW) |  | 0.81 | 0.64 | 0.61 | 1.01 |
| Output stage, from VDDPA (mW) |  | 7.30 | 6.56 | 6.75 | 7.83 |
| Total (mW) | at most 45 at tt | 34.13 | 26.86 | 27.32 | 39.94 |
| Port, fundamental (mW) | | 2.77 | 2.02 | 2.53 | 3.15 |
| Switch, by balance (mW) |  | 2.23 | 2.84 | 2.19 | 2.00 |
| DC feed inductor (mW) |  | 1.15 | 0.91 | 1.04 | 1.31 |
| Series arm (mW) |  | 0.45 | 0.38 | 0.48 | 0.44 |
| Neutralization branch, drain's share (mW) |  | 0.62 | 0.34 | 0.44 | 0.84 |
| Neutralization branch, whole loss (mW) |  | 1.11 | 0.65 | 0.87 | 1.34 |
| Bench supply resistor, 0.1 ohm (mW) |  | 0.078 | 0.062 | 0.070 | 0.089 |
| Drain efficiency (%) | at least 20 | 37.9 | 30.8 | 37.4 | 40.2 |

The buffer dominates the DC power. It runs 14 to 18 mA because its drain can swing only about
0.55 V at 1.08 V before the cascode leaves saturation, so the gate of the 400 um switch is driven
with current rather than with voltage swing (0.43 V at ss_hot). The switch loses about as much as
the port receives, the price of a switch that is never hard on. The DC feed's loss is on the safe
side, because the lumped inductor carries its 24.15 GHz series resistance at DC as well.

## Phase noise

pn is an estimate, since ngspice has no periodic noise analysis. It takes the oscillator's
operating point with .noise for the excess noise factor F of the active devices, the loaded tank Q
from an AC run and the amplitude from a transient, in Leeson's form, and adds the FM noise of the
10 kohm tuning source through Kv from two short runs. The tank's own part is Leeson's form with
F = 1, and the devices' part is the rest of it. Schematic oscillator, extracted core as its load.

pn also counts the varactors' two 5 kohm bias resistors, which the runs of 449b9a2 in the table
below did not. Each one moves only its own varactor gate, which carries half of Kv, and the two are
uncorrelated, so together they act like 2.5 kohm in series with the tuning source. Their part lies
about 6 dB under the tuning line's.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Tank, Leeson with F = 1 (dBc/Hz) | | -130.2 | -128.1 | -130.9 | -131.5 |
| Active devices, the rest of Leeson's part (dBc/Hz) | | -127.4 | -126.3 | -128.7 | -128.2 |
| Tuning line, 10 kohm through Kv (dBc/Hz) | | -123.1 | -122.3 | -123.0 | -124.8 |
| Sum, the estimate (dBc/Hz) | at most -105 | -121.2 | -120.1 | -121.5 | -122.6 |
| Excess noise factor F |  | 2.90 | 2.50 | 2.67 | 3.12 |
| Loaded tank Q |  | 7.33 | 7.59 | 7.65 | 7.18 |
| Differential tank amplitude (V) |  | 1.44 | 1.24 | 1.35 | 1.50 |
| Kv (GHz/V) |  | -0.77 | -0.75 | -0.88 | -0.72 |

The tuning line is the largest part at every corner. A 10 kohm source with Kv near 0.75 GHz/V
gives about -123 dBc/Hz at 10 MHz, so a loop filter with less source resistance, or a smaller
Kv with more band codes, would lower the estimate most.

## Pulling, pushing, harmonics and start-up

Into 2:1 VSWR the carrier moves by the shifts below from its 50 ohm value, with the code and
VTUNE held. The control runs the same loads with L_n taken out. The repeat of the 50 ohm run
through a matched line gives the numerical floor (0.016 to 0.022 MHz), and `make pull-step`
(revision 449b9a2) showed the largest shift moving 0.040 MHz when the step was halved.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Shift, line of 0 degrees, with L_n (MHz) | at most 10 | 0.23 | -0.34 | -0.03 | 0.19 |
| Shift, line of 45 degrees, with L_n (MHz) | at most 10 | 0.35 | -0.11 | 0.04 | 0.81 |
| Shift, line of 90 degrees, with L_n (MHz) | at most 10 | -0.16 | 0.31 | 0.03 | -0.10 |
| Shift, line of 135 degrees, with L_n (MHz) | at most 10 | -0.20 | 0.13 | 0.03 | -0.51 |
| Shift, line of 0 degrees, L_n removed (MHz) | control | -1.74 | -1.78 | -1.82 | -1.33 |
| Shift, line of 45 degrees, L_n removed (MHz) | control | -0.61 | -0.07 | -0.19 | -0.91 |
| Shift, line of 90 degrees, L_n removed (MHz) | control | 1.87 | 1.74 | 1.80 | 1.64 |
| Shift, line of 135 degrees, L_n removed (MHz) | control | 0.50 | 0.11 | 0.21 | 0.68 |
| Largest with L_n / largest without (MHz) | at most 10 | 0.35 / 1.87 | 0.34 / 1.78 | 0.04 / 1.82 | 0.81 / 1.64 |

With L_n the largest shift is at most half the control's at every corner. The S12 null of the
output stage sits within 0.65 GHz of the carrier at tt, ss_hot and ss_cold, but at 22.8 GHz at
ff_cold, where the switch gate's bias leg runs about 35 mV above the reference diode.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Supply pushing (MHz/V) |  | -185 | -43 | -159 | -240 |
| H2 at the port (dBc) |  | -43.8 | -39.7 | -39.2 | -35.1 |
| H3 at the port (dBc) |  | -43.5 | -46.7 | -41.2 | -43.8 |
| Start-up to 90% amplitude (ns) | at most 5 | 0.97 | 2.14 | 1.51 | 0.51 |
| Switch gate swing, half peak to peak (V) |  | 0.58 | 0.43 | 0.51 | 0.61 |
| Buffer current (mA) |  | 16.8 | 14.2 | 14.3 | 18.2 |
| S12 of the output stage at 24.15 GHz, with L_n (dB) |  | -25.9 | -25.6 | -25.3 | -26.0 |
| S12 of the output stage at 24.15 GHz, L_n removed (dB) |  | -16.6 | -15.6 | -16.0 | -17.5 |
| S12 null of the output stage (GHz) |  | 24.0 | 24.8 | 24.6 | 22.8 |
| Tuning gain at the trim code (GHz/V) |  | -0.55 | -0.59 | -0.62 | -0.53 |

The trap in the shunt arm holds H2 at the port 35 to 44 dB under the carrier. Without it the
L-section, a low-pass of Q 1.2, left H2 at -17 to -21 dBc. H3 is not trapped and rests on the
low-pass alone. The lumped inductor keeps its 24.15 GHz series resistance at 48 GHz, so a real
coil with more loss there would trap less deeply.

## Setting the band code

The band code is a static trim for each part, corner and temperature. Each code tunes about
0.65 GHz over VTUNE 0 to 1.2 V, and adjacent codes are about 1.6% apart, so two codes usually
cover the 24.05 to 24.25 GHz channel. We pick the code that leaves the most margin to both
channel edges:

1. With EN_OSC high, measure the carrier at VTUNE 0 V and 1.2 V for each code, starting from the
   code that the table below gives for the temperature.
2. Keep the codes whose carrier at 0 V is above 24.25 GHz and at 1.2 V is below 24.05 GHz.
3. Of those, take the one for which the smaller of the two margins is largest, and hand it to
   hak24e_ctrl on band_pins. The loop then sets VTUNE.

| Corner or crossing | Code chosen by the trim search | VTUNE for 24.15 GHz (V) |
|---|---|---|
| tt | 2 | 0.70 |
| ss_hot | 1 | 0.76 |
| ss_cold | 1 | 0.71 |
| ff_cold | 3 | 0.69 |
| ss_cold_top (make crossings) | 1 | 0.68 |
| ss_hot_top (make crossings) | 1 | 0.73 |
| ff_hot_low (make crossings) | 4 | 0.48 |
| ss_best_passives (make crossings) | 5 | 0.62 |
| ff_worst_passives (make crossings) | 0 | 0.58 |
| sf (make crossings) | 3 | 0.40 |
| fs (make crossings) | 2 | 0.56 |

At the slow corners one code served from -40 to 105 C, while process and the MIM corner moved it
from 0 to 5 across the crossings, so the search is run for each part at test and again whenever
the loop runs VTUNE to a rail. The curves of every code at tt are in `docs/tuning_tt.png`.

## Control logic

hak24e_ctrl synchronises the request in two flip-flops, captures the band pins and raises EN_OSC,
counts settle_cycles, then raises EN_PA. ready follows READY_CYCLES later, once the output stage
is close to its full power. On release EN_PA and ready drop one cycle before EN_OSC. EN_OSC then
stays low for at least OFF_CYCLES after EN_PA fell, or after a reset ended (a reset drops both
enables at once), so a request that comes back early waits and the buffer has stopped before the
tank takes a new band. Its self-checking testbench runs around the real-number model in Icarus
Verilog and in Verilator and checks the off time and the ready count in clock cycles and in time.
A reset test in Icarus checks that no output is unknown after reset.

| Parameter | Default | Function |
|---|---|---|
| SETTLE_WIDTH | 8 | width of settle_cycles |
| OFF_CYCLES | 3 | least clock cycles from EN_PA falling, or from the end of a reset, to EN_OSC rising |
| READY_CYCLES | 7 | clock cycles from EN_PA rising to ready |

The figures of this section come from `signoff sim signoff/hak24e.toml BENCH --corner C
--samples 0` on commit b6afa29, with `--schematic` for the analog benches, because the drawn core
does not carry the bias's newest devices yet.

| Figure | Limit | Value |
|---|---|---|
| Failed checks, Icarus + Verilator | 0 | 0 |
| Unknown outputs after reset, Icarus | 0 | 0 |
| Shortest off time seen, Icarus and Verilator (ns) | | 30 |
| EN_PA to ready seen, Icarus and Verilator (ns) | | 70 |
| Worst slack at the slow Liberty, 5% derate (ns) | at least 0 | 0.294 (setup 7.00, hold 0.294) |
| Worst slack at the fast Liberty, 5% derate (ns) | at least 0 | 0.125 (setup 7.58, hold 0.125) |
| Detailed-routing violations | 0 | 0 |

The whole-circuit sequence bench runs the transistors in ngspice with hak24e_ctrl in d_cosim
(Icarus), its outputs reaching the analog pins through sg13g2_buf_4 cells, from fully disabled.
Reset ends at 0.5 ns and the request rises at 1 ns with a settle count of 2. The off time from
reset holds EN_OSC until about 32 ns, EN_PA follows at about 52 ns and ready at about 122 ns.
The request falls at 127 ns, half a cycle after ready, and comes back 20 ns later with the
neighbouring band code at the same VTUNE. EN_PA falls at about 152 ns, and the off time holds
the second EN_OSC until 30 ns later. The first request is read up to the clock edge that drops
EN_PA, and the run ends half a cycle after the second ready. The leak is the largest one-period
port power from each EN_OSC to its EN_PA, while the tank starts or retunes with the output
stage off. The table below comes from b6afa29, where the request fell at 137 ns and the second
request was read up to 80 ns after its EN_PA.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Band code, first / second request | | 2 / 3 | 1 / 2 | 1 / 2 | 3 / 4 |
| End of reset to the first EN_OSC (ns) | | 31.7 | 31.7 | 31.7 | 31.7 |
| EN_PA falling to the second EN_OSC (ns) | | 30.0 | 30.0 | 30.0 | 30.0 |
| EN_PA to 90% of final output power, first / second (ns) | | 30.9 / 30.9 | 41.4 / 41.2 | 43.8 / 43.2 | 22.6 / 22.5 |
| 90% power to ready, worse request (ns) | at least 0 (own row) | 39.0 | 28.5 | 26.1 | 47.4 |
| Final output power, first request (dBm) | at least 2 (own row) | 3.93 | 1.89 | 3.26 | 4.65 |
| Final output power, second request (dBm) | | 3.91 | 1.88 | 3.27 | 4.65 |
| Final power over the largest from EN_OSC to EN_PA, worse request (dB) | at least 30 (own row) | 72.2 | 76.0 | 74.7 | 68.6 |

The output power at ss_hot falls under 2 dBm on the schematic core, as in tx on the same core
(1.81 dBm). The extracted core gave 3.09 dBm there in the CI run of 449b9a2 with the logic of
that revision.

The release bench trims the carrier, then drops EN_PA with EN_OSC held high, and runs the carrier
with EN_PA held low at the same code and VTUNE. The trim's last run holds EN_PA high, so it gives
the other carrier. The buffer current is the current of its load inductor, averaged over 0.5 ns.
The carriers of the table below come from b6afa29, where both held runs took 0.2 ps steps.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Buffer current before EN_PA falls (mA) | | 16.75 | 14.00 | 18.33 |
| Buffer current 10 ns after, share of the above (%) | at most 2 (own row) | 0.20 | 0.23 | 0.18 |
| Buffer current 30 ns after (mA) | | 0.008 | 0.012 | 0.005 |
| VDD current before, 10 ns and 30 ns after (mA) | | 22.4, 5.20, 5.26 | 18.7, 4.39, 4.40 | 24.5, 5.60, 5.71 |
| Carrier with EN_PA high / low (GHz) | | 24.163 / 24.130 | 24.167 / 24.133 | 24.169 / 24.140 |
| Carrier step as EN_PA rises (MHz) | at most 50 in size (own row) | +33.2 | +33.5 | +29.3 |

## Area

The drawn core measures 19402 um2 (from the layout, `signoff run signoff/core.toml`). The whole
IP below is an estimate by `docs/area.py`: each inductor as a single-turn square loop of a 6 um
trace, sized by the loop inductance formula with a 15 um keep-out on each side, the two tank
halves as one centre-tapped loop, and the undrawn blocks as twice their device and MIM area.
The control logic's routed block is 16579 um2 (131 cells, from the flow).

| Part | Area (um2) |
|---|---|
| hak24e_core, drawn | 19402 |
| vco devices and MIMs, estimated | 3945 |
| match devices and MIMs, estimated | 6918 |
| XLTP and XLTN (one centre-tapped loop), 384 pH, 130 um loop | 25638 |
| XLBUF, 85 pH, 42 um loop | 5136 |
| XLN, 340 pH, 118 um loop | 21984 |
| XLDC, 97 pH, 46 um loop | 5751 |
| XLS, 205 pH, 80 um loop | 12102 |
| XLP, 90 pH, 43 um loop | 5390 |
| Whole IP | 106265 |

## Plots

All from the runs named in their titles.

| Plot | File |
|---|---|
| Tuning curves of every code at tt | `docs/tuning_tt.png` |
| Switch drain and gate and the port, tx at tt | `docs/tx_waveforms_tt.png` |
| Pulling against load phase, with and without L_n, at tt | `docs/pull_tt.png` |
| S12 of the output stage with and without L_n, at tt | `docs/s12_tt.png` |
| Layout of the drawn core | `docs/layout.png` |

![Tuning curves](tuning_tt.png)

![Switch waveforms](tx_waveforms_tt.png)

![Pulling](pull_tt.png)

![S12](s12_tt.png)

![Layout](layout.png)

## Open items

Every row of the specification is met at the four corners of CI, and every own row of
`signoff/hak24e.toml` with it. What is not met is listed in `signoff/pending`, which CI prints:
the 1.55 V window on the pair, the drive and gate swing at ss_hot, the bias headroom at 1.08 V,
the spread of the S12 null, the crossings (the bank's ends with the passives against the
transistors, and 1.90 dBm at ss_best_passives on a22f63c), the drive chain's margin on its
capacitances, the dummy input, the reference finger and CI
time. `docs/failures.md` records the attempts on each.
