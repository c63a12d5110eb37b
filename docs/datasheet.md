# hak24e datasheet

hak24e is a 24 GHz transmit source for an automotive and ISM-band radar on IHP SG13G2. A
cross-coupled NMOS LC oscillator with a MOS varactor, a 3-bit band bank and an RC filter on its
tail gate drives a cascode buffer, the buffer switches a 400 um class E output stage, and an L-section match presents about
20 ohm to the switch from the 50 ohm antenna port. An inductor in series with a DC-blocking MIM
capacitor, from the switch gate to its drain, resonates the switch's gate-drain capacitance near
the carrier, so the antenna load reaches the oscillator far less. The match's shunt arm is a series
trap at twice the carrier, which looks like 161 fF at 24.15 GHz and shorts the second harmonic.
The control logic hak24e_ctrl sequences the enables and holds the band code.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted layout. The results table and every table by block come from `signoff
run signoff/hak24e.toml` in `.ci/run` on a clean clone of revision a3d7143, with the oscillator
and the core extracted and the match and the inductors schematic with estimated wire loads,
written by `docs/results.py` from that run's folders. The crossings come from `make crossings`
on ea4d7c6, which had no tail-gate filter yet, and the tuning curves from `make curves` on an
older revision named in the plot. The logic's figures come from the same CI run.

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

From the CI run of a3d7143 (extracted oscillator and core; match and inductors schematic with
estimated wire loads; the model's rows are the model's).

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

Ten fixed-seed mismatch samples at tt (mirror, switch, band capacitor and pair matching, all extracted) give 3.8228 to 4.3291 dBm, every sample trims at code 3 and covers the channel (lowest carrier at most 23.794 GHz, highest at least 24.494 GHz), with at least 0.327 GHz of range past one band step and the channel. The stretch rows at tt (drain efficiency and phase noise) are met.

The real-number model (model) agrees with the whole circuit (extracted) within the specification's
1 dB at every corner. No constant is fitted to a whole-circuit run. Its parameters come from block
runs at the same corner in the model bench, one set a corner frozen before any point is judged,
and it is judged also at supply pairs, a band code and a VTUNE outside that set. It runs in Icarus
Verilog and in Verilator with the same result.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Output power, whole circuit (dBm, extracted) |  | 4.04 | 2.74 | 3.81 | 4.55 |
| Output power, model (dBm, model) |  | 4.15 | 2.95 | 3.96 | 4.57 |
| Model error at the corner (dB) | at most 1 | 0.11 | 0.21 | 0.15 | 0.02 |
| Worst model error at the corner and at both ends of VDD and VDDPA (dB) | at most 1 (own rows) | 0.12 | 0.22 | 0.15 | 0.05 |
| Worst model error off its fit set (dB) | at most 1 (own row) | 0.12 | 0.18 | 0.17 | 0.05 |
| Carrier, model (GHz, model) |  | 24.142 | 24.144 | 24.151 | 24.149 |
| Drain efficiency, model (%, model) |  | 32.9 | 25.8 | 32.5 | 35.6 |
| Output power of the model from the block runs alone at code 3 and 0.6 V (dBm, model) | at least 2 (own row) | 4.15 | 2.69 | 3.90 | 4.59 |

### Drive chain by finger

The merged netlist, one multi-finger device per transistor, is the model of record. The by_finger
bench writes the pair, the buffer's three devices and the switch as ng=1 fingers of the same card,
the other legal netlist of the same layout, and trims afresh. That form carries about a quarter
more gate capacitance on the switch, and the output power then rests on the buffer's resonance at
BUFD. It is not met (signoff/pending), and `docs/failures.md` ("Drive chain by finger: all six
and the buffer load") records the attempts.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Output power, six RF devices by finger (dBm) | at least 2 at tt (own row) | 0.40 | not printed | not run | not run |
| Band code and VTUNE, by finger | printed | 24.139 (0 / 0.32 V) | not printed | not run | not run |
| Output power, merged, the model of record (dBm) | at least 2 | 4.05 | 2.75 | 3.82 | 4.55 |

### Crossings

`make crossings` on revision ea4d7c6 (extracted, docs/crossings.md), before the tail-gate filter,
runs start, stab, tune and tx at seven crossings of the specification's ranges. Every binding row
holds at six of them. At ss_best_passives (slow, hot, 1.08 V, the kit's smaller MIMs) the output
power is 1.72 dBm, under the specification's 2 dBm, and the trim sits at code 7, the end of
the bank, while ff_worst_passives trims at code 0. Larger band steps that keep both crossings
inside the bank cost power at ss_best_passives, which is why the bank stays as it is
(docs/failures.md, "Bank ends at the crossings against tank Q").

| Crossing | Band code | Output power (dBm) | Efficiency (%) | Tuning range (GHz) | Least K | t90 (ns) |
|---|---|---|---|---|---|---|
| ss_cold_top | 1 | 5.17 | 37.9 | 23.785 to 24.663 | 1.42 | 0.82 |
| ss_hot_top | 1 | 4.20 | 31.6 | 23.846 to 24.698 | 1.75 | 1.47 |
| ff_hot_low | 6 | 2.08 | 24.2 | 23.725 to 24.470 | 1.70 | 1.40 |
| ss_best_passives | 7 | 1.72 | 24.3 | 23.672 to 24.442 | 1.54 | 3.01 |
| ff_worst_passives | 0 | 5.10 | 36.8 | 23.831 to 24.722 | 1.50 | 0.53 |
| sf | 3 | 4.07 | 35.4 | 23.799 to 24.619 | 1.49 | 1.07 |
| fs | 3 | 3.97 | 34.9 | 23.703 to 24.532 | 1.48 | 0.91 |

## Power and efficiency by block

The tx run splits the DC power by the current each block draws: the oscillator through the tank
pair, the buffer through its load inductor, and the bias and enable inverters take the rest of
the core supply. At the drain every path but the switch is measured (the DC feed's, the series
arm's and the trap inductor's loss from their currents, the share of the neutralization branch
that the drain supplies, the port), so the switch's dissipation is what the balance leaves. All
figures are extracted, from the tx runs of the CI run of a3d7143.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Oscillator (mW) |  | 4.52 | 4.13 | 4.46 | 4.32 |
| Buffer (mW) |  | 18.28 | 14.82 | 15.01 | 20.81 |
| Bias and enable inverters (mW) |  | 1.06 | 0.81 | 0.76 | 1.32 |
| Output stage, from VDDPA (mW) |  | 7.20 | 6.36 | 6.61 | 7.89 |
| Total (mW) | at most 45 at tt | 31.06 | 26.11 | 26.84 | 34.33 |
| Port, fundamental (mW) |  | 2.54 | 1.88 | 2.41 | 2.85 |
| Switch, by balance (mW) |  | 2.42 | 2.79 | 2.14 | 2.47 |
| DC feed inductor (mW) |  | 1.09 | 0.86 | 1.00 | 1.25 |
| Series arm (mW) |  | 0.44 | 0.37 | 0.48 | 0.43 |
| Trap inductor (mW) |  | 0.102 | 0.096 | 0.123 | 0.090 |
| Neutralization branch, drain's share (mW) |  | 0.54 | 0.29 | 0.39 | 0.71 |
| Neutralization branch, whole loss (mW) |  | 0.96 | 0.65 | 0.96 | 1.00 |
| Bench supply resistor, 0.1 ohm (mW) |  | 0.074 | 0.058 | 0.068 | 0.085 |
| Drain efficiency (%) | at least 20 | 35.3 | 29.6 | 36.4 | 36.2 |

The buffer dominates the DC power. It runs 13 to 17 mA because its drain can swing only about
0.55 V at 1.08 V before the cascode leaves saturation, so the gate of the 400 um switch is driven
with current rather than with voltage swing. The switch loses about as much as the port receives,
the price of a switch that is never hard on. The DC feed's loss is on the safe side, because the
lumped inductor carries its 24.15 GHz series resistance at DC as well.

## Phase noise

pn is an estimate, since ngspice has no periodic noise analysis. It takes the oscillator's
operating point with .noise for the excess noise factor F of the active devices, the loaded tank Q
from an AC run and the amplitude from a transient, in Leeson's form. To that it adds the frequency
noise that reaches the carrier through a control node, each as (K x v_n)^2 / (2 fm^2): the 10 kohm
tuning source and the varactors' two 5 kohm bias resistors through Kv, the tail gate through
Kvbp from two runs with the gate offset, and the current noise of the tail and the enable switch
at the centre tap through df/dI from a current injection there. The tail gate sits behind 5 kohm
and about 10 pF of PMOS capacitance to VDD, a corner near 3 MHz, which takes its noise at 10 MHz
from about 21 to 6 nV/rtHz. The figures are extracted, from the pn runs of the CI run of a3d7143.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Leeson's part, tank and active devices (dBc/Hz) |  | -124.6 | -123.8 | -127.1 | -124.9 |
| Tuning line through Kv (dBc/Hz) |  | -119.6 | -118.8 | -120.7 | -121.4 |
| Varactor bias resistors (dBc/Hz) |  | -125.6 | -124.4 | -126.4 | -127.9 |
| Tail gate through Kvbp (dBc/Hz) |  | -126.9 | -140.0 | -131.2 | -127.5 |
| Tail and enable switch current at CT (dBc/Hz) |  | -135.5 | -141.2 | -137.6 | -136.6 |
| Sum, the estimate (dBc/Hz) | at most -105 | -117.1 | -116.7 | -118.6 | -118.5 |
| Excess noise factor F |  | 2.51 | 2.37 | 2.55 | 2.45 |
| Loaded tank Q |  | 7.67 | 7.92 | 8.00 | 7.68 |
| Differential tank amplitude (V) |  | 1.10 | 1.09 | 1.28 | 0.99 |
| Kv (GHz/V) |  | -1.15 | -1.13 | -1.15 | -1.07 |
| Kvbp, tail gate (GHz/V) |  | 1.10 | -0.24 | 1.08 | 1.10 |
| Tail gate noise at 10 MHz (nV/rtHz) |  | 5.8 | 5.8 | 3.6 | 5.4 |

The tuning line is the largest part at every corner. A 10 kohm source with Kv near 1.1 GHz/V
at the trimmed VTUNE gives about -120 dBc/Hz at 10 MHz, so a loop filter with less source resistance, or a smaller Kv
with more band codes, would lower the estimate most. At the slow hot corner the tail runs in
triode, so Kvbp is small there and changes sign.

## Pulling, pushing, harmonics and start-up

Into 2:1 VSWR the carrier moves by the shifts below from its 50 ohm value, with the code and
VTUNE held. The control runs the same loads with L_n taken out. The repeat of the 50 ohm run
through a matched line gives the numerical floor, and `make pull-step` (revision 449b9a2) showed
the largest shift moving 0.040 MHz when the step was halved. Extracted, from the CI run of
a3d7143.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Shift, line of 0 degrees, with L_n (MHz) | at most 10 | -0.36 | -0.48 | -0.26 | -0.38 |
| Shift, line of 45 degrees, with L_n (MHz) | at most 10 | 0.12 | -0.07 | 0.16 | 0.01 |
| Shift, line of 90 degrees, with L_n (MHz) | at most 10 | 0.31 | 0.38 | 0.20 | 0.34 |
| Shift, line of 135 degrees, with L_n (MHz) | at most 10 | -0.05 | 0.08 | -0.10 | 0.04 |
| Shift, line of 0 degrees, L_n removed (MHz) | control | -2.09 | -2.03 | -2.02 | -1.72 |
| Shift, line of 45 degrees, L_n removed (MHz) | control | -0.91 | -0.18 | -0.29 | -1.82 |
| Shift, line of 90 degrees, L_n removed (MHz) | control | 2.23 | 1.96 | 1.97 | 2.19 |
| Shift, line of 135 degrees, L_n removed (MHz) | control | 0.74 | 0.20 | 0.28 | 1.30 |
| Largest with L_n (MHz) | at most 10 | 0.36 | 0.48 | 0.26 | 0.38 |
| Largest with L_n removed (MHz) | control | 2.23 | 2.03 | 2.02 | 2.19 |
| Floor, the 50 ohm run repeated (MHz) |  | 0.019 | 0.009 | 0.018 | 0.018 |

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Supply pushing (MHz/V) |  | 98 | 344 | 21 | 72 |
| H2 / H3 at the port (dBc) |  | -44.6 / -44.2 | -40.5 / -44.3 | -39.8 / -39.7 | -36.0 / -49.3 |
| Start-up to 90% amplitude (ns) | at most 5 | 1.09 | 2.45 | 1.37 | 0.79 |
| Switch gate swing, half peak to peak (V) |  | 0.50 | 0.42 | 0.53 | 0.47 |
| Buffer current (mA) |  | 15.2 | 13.7 | 13.9 | 15.8 |
| S12 of the output stage at 24.15 GHz, with L_n (dB) |  | -25.5 | -24.6 | -24.4 | -26.2 |
| S12 of the output stage at 24.15 GHz, L_n removed (dB) |  | -16.0 | -14.9 | -15.1 | -17.0 |
| S12 null of the output stage (GHz) |  | 24.87 | 25.76 | 25.63 | 23.53 |
| Tuning gain at the trim code (GHz/V) |  | -0.69 | -0.72 | -0.73 | -0.68 |
| Band step at the trim code (GHz) |  | 0.265 | 0.314 | 0.308 | 0.242 |

The trap in the shunt arm holds H2 at the port well under the carrier. Without it the L-section,
a low-pass of Q 1.2, left H2 at -17 to -21 dBc. H3 is not trapped and rests on the low-pass
alone. The lumped inductor keeps its 24.15 GHz series resistance at 48 GHz, so a real coil with
more loss there would trap less deeply.

## Setting the band code

The band code is a static trim for each part, corner and temperature. Each code tunes about
0.8 GHz over VTUNE 0 to 1.2 V, and adjacent codes lie 0.2 to 0.35 GHz apart, so two or three
codes usually cover the 24.05 to 24.25 GHz channel. We pick the code that leaves the most margin
to both channel edges:

1. With EN_OSC high, measure the carrier at VTUNE 0 V and 1.2 V for each code, starting from the
   code that the table below gives for the temperature.
2. Keep the codes whose carrier at 0 V is above 24.25 GHz and at 1.2 V is below 24.05 GHz.
3. Of those, take the one for which the smaller of the two margins is largest, and hand it to
   hak24e_ctrl on band_pins. The loop then sets VTUNE.

| Corner or crossing | Code chosen by the trim search | VTUNE for 24.15 GHz (V) |
|---|---|---|
| tt (CI) | 3 | 0.52 |
| ss_hot (CI) | 1 | 0.60 |
| ss_cold (CI) | 1 | 0.63 |
| ff_cold (CI) | 5 | 0.56 |
| ss_cold_top (make crossings on ea4d7c6) | 1 | 0.66 |
| ss_hot_top (make crossings on ea4d7c6) | 1 | 0.62 |
| ff_hot_low (make crossings on ea4d7c6) | 6 | 0.36 |
| ss_best_passives (make crossings on ea4d7c6) | 7 | 0.39 |
| ff_worst_passives (make crossings on ea4d7c6) | 0 | 0.62 |
| sf (make crossings on ea4d7c6) | 3 | 0.59 |
| fs (make crossings on ea4d7c6) | 3 | 0.45 |

At the slow corners one code serves from -40 to 105 C, while process and the MIM corner move it
from 0 to 7 across the crossings, so the search is run for each part at test and again whenever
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

From the ctrl and flow benches of the CI run of a3d7143:

| Figure | Limit | Value |
|---|---|---|
| Failed checks, Icarus + Verilator | 0 | 0 |
| Unknown outputs after reset, Icarus | 0 | 0 |
| Shortest off time seen, Icarus and Verilator (ns) | | 30 |
| EN_PA to ready seen, Icarus and Verilator (ns) | | 70 |
| Worst slack at the slow Liberty, 5% derate (ns) | at least 0 | 0.294 (setup 7.00, hold 0.294) |
| Worst slack at the fast Liberty, 5% derate (ns) | at least 0 | 0.124 (setup 7.58, hold 0.124) |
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
stage off. Extracted, from the CI run of a3d7143.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Band code, first / second request |  | 3 / 4 | 1 / 2 | 1 / 2 | 5 / 4 |
| End of reset to the first EN_OSC (ns) |  | 31.7 | 31.7 | 31.7 | 31.7 |
| EN_PA falling to the second EN_OSC (ns) |  | 30.0 | 30.0 | 30.0 | 30.0 |
| EN_PA to 90% of final output power, first / second (ns) |  | 26.8 / 26.6 | 38.5 / 37.7 | 36.0 / 34.9 | 20.2 / 19.9 |
| 90% power to ready, worse request (ns) | at least 0 (own row) | 43.1 | 31.3 | 33.9 | 49.8 |
| Final output power, first request (dBm) | at least 2 (own row) | 4.10 | 2.79 | 3.87 | 4.60 |
| Final output power, second request (dBm) |  | 4.07 | 2.67 | 3.81 | 4.64 |
| Final power over the largest from EN_OSC to EN_PA, worse request (dB) | at least 30 (own row) | 50.7 | 50.9 | 50.4 | 51.1 |

The release bench trims the carrier, then drops EN_PA with EN_OSC held high, and runs the carrier
with EN_PA held low at the same code and VTUNE. The trim's last run holds EN_PA high, so it gives
the other carrier. The buffer current is the current of its load inductor, averaged over 0.5 ns,
which is not a whole number of carrier periods (signoff/pending). Extracted, from the CI run of
a3d7143.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Buffer current before EN_PA falls (mA) |  | 15.21 | 13.63 | 13.82 | 15.81 |
| Buffer current 10 ns after, share of the above (%) | at most 2 (own row) | 0.19 | 0.20 | 0.22 | 0.24 |
| Buffer current 30 ns after (mA) |  | 0.005 | 0.007 | 0.017 | 0.009 |
| VDD current before, 10 ns and 30 ns after (mA) |  | 19.9, 4.30, 4.25 | 18.2, 4.32, 4.29 | 18.7, 4.60, 4.57 | 20.1, 3.86, 3.80 |
| Carrier with EN_PA high / low (GHz) |  | 24.149 / 24.168 | 24.148 / 24.158 | 24.150 / 24.169 | 24.149 / 24.183 |
| Carrier step as EN_PA rises (MHz) | at most 50 in size (own row) | -19.2 | -10.3 | -19.2 | -33.9 |

## Area

The drawn core and the drawn oscillator are measured from their layouts (`signoff run
signoff/core.toml` and `signoff/vco.toml` in the CI run of a3d7143). The rest is an estimate by
`docs/area.py`: each inductor as a single-turn square loop of a 6 um trace, sized by the loop
inductance formula with a 15 um keep-out on each side, the two tank halves as one centre-tapped
loop, and the match as twice its device and MIM area. The control logic's standard cells take
2379 um2 at 22% utilization after routing (the flow bench's log of the same run).

| Part | Area (um2) |
|---|---|
| hak24e_core, drawn | 21988 |
| vco, drawn | 6487 |
| match devices and MIMs, estimated | 6911 |
| XLTP and XLTN (one centre-tapped loop), 344 pH, 119 um loop | 22307 |
| XLBUF, 78 pH, 39 um loop | 4786 |
| XLN, 320 pH, 113 um loop | 20391 |
| XLDC, 97 pH, 46 um loop | 5751 |
| XLS, 210 pH, 81 um loop | 12431 |
| XLP, 93 pH, 44 um loop | 5544 |
| Whole IP | 106596 |

## Plots

All from the runs named in their titles.

| Plot | File |
|---|---|
| Tuning curves of every code at tt | `docs/tuning_tt.png` |
| Switch drain and gate and the port, tx at tt | `docs/tx_waveforms_tt.png` |
| Pulling against load phase, with and without L_n, at tt | `docs/pull_tt.png` |
| S12 of the output stage with and without L_n, at tt | `docs/s12_tt.png` |
| Layout of the drawn core | `docs/layout.png` |
| Layout of the drawn oscillator | `docs/vco_layout.png` |

![Tuning curves](tuning_tt.png)

![Switch waveforms](tx_waveforms_tt.png)

![Pulling](pull_tt.png)

![S12](s12_tt.png)

![Layout](layout.png)

![Oscillator layout](vco_layout.png)

## Open items

Every row of the specification is met at the four corners of CI, and every own row of
`signoff/hak24e.toml` but the two rows of the drive chain by finger, which stand open in
`signoff/pending`. What else is not met is listed there too, and CI prints it: the 1.55 V window
on the pair in tune, the drive and gate swing at ss_hot, the bias headroom at 1.08 V, the spread
of the S12 null, the crossings (the bank's ends, and the power at ss_best_passives), the drive
chain's margin on its capacitances, the dummy input, the reference finger, the release bench's
averaging window and CI time. `docs/failures.md` records the attempts on each.
