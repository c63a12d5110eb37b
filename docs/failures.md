# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures are from the
schematic at the typical corner unless an entry says otherwise. "Hand run" means a plain ngspice
deck run outside signoff while sizing; such runs are not kept in the repository.

## Oscillator tail in triode

The first oscillator ran 8 mA through a 160 um, 0.2 um PMOS tail. The tail sat with 0.26 V across
it and the tank swung 3.1 V peak to peak differentially, with the pair's drain-gate voltage near
1.6 V (hand run). The cause was a slip in the tank estimate: the parallel resistance of a Q=10
inductor is Q times its reactance, about 340 ohm a side for 222 pH, not its reactance. The tank
needs far less gm than was sized for. The tail was cut to 4 mA with a 200 um, 0.13 um device
at a lower current density, and the swing now sits at about 2.4 V peak to peak.

## Buffer load resonant at 28 GHz

With 166 pH on the buffer drain the small-signal resonance of the drain node was at 28 GHz
(AC run of the whole circuit at its bias, hand run), so the switch gate saw 0.3 V of swing and the
port got -6 dBm. The hand estimate had taken the switch gate capacitance at its bias point, while
the Cc and Cgg series pair plus the cascode drain is larger. The inductor went to 210 pH, then
190 pH once the gate resistor below was added.

## Output power short of 2 dBm

With the buffer load tuned the port reached 0.3 dBm at 26% drain efficiency (hand run). Two causes
were found. The neutralization branch, with its Q=10 inductor, dissipates about V_gd^2/(2 Q X_gd),
near 1.7 mW for a 200 um switch, and with an ideal sine drive of 0.9 V the stage gave only 2.3 dBm.
The buffer is also headroom-limited: its drain cannot swing much more than 0.8 V below VDD before
the cascode device leaves saturation. The switch gate bias was raised to about 0.1 V above
threshold (the switch-bias diode went from 10 um to 1.5 um at 50 uA), so the switch conducts for a
little over half the period with the drive available, and the cascode device was doubled to 160 um
so the input device stays out of triode. The port then reached 3.0 dBm at 33.5%.

## Output stage conditionally stable above 30 GHz

The stab bench gave K = 0.77 for the output stage at 35.6 GHz at tt. Above resonance the
neutralization branch turns inductive and feeds back, and the gate input is nearly lossless there
(|S11| of 0.95). A 1.5 ohm rppd in series with the switch gate brings K to 1.48 at tt. It cost
about 0.4 dB of power, which was partly won back by retuning L_n to 390 pH, L_buf to 190 pH and
C_sh to 220 fF (2.71 dBm and 32% in the tx bench at tt). A resistor in series with L_n and a lower
gate bias were tried as well and cost more power for less K.

## Output power at the slow corners

The first cut's signoff run (schematic, trimmed for 24.15 GHz at each corner) gave -0.04 dBm at
ss_hot and 1.71 dBm at ss_cold against the specification's 2 dBm. The attempts below are in
order. Hand runs are plain ngspice decks outside signoff; the tx figures are `signoff sim
signoff/hak24e.toml tx --corner C --samples 0` on the schematic at the commit named.

1. Switch alone with an ideal gate sine (hand runs). 400 um with C_sh 186 fF and L_n 290 pH gave
   2.60 dBm at ss_hot for a 0.65 V swing on a 0.55 V bias and 3.24 dBm for 0.55 V on 0.70 V. A
   lower class E resistance (16 or 13 ohm) gained nothing, so the 400 um switch is on-resistance
   and drive limited, not load limited. The same runs showed that the neutralization branch costs
   efficiency: 35.5% with L_n against 53% without it at the same drive.
2. New bias and a wider cascode (commit 7bce4ee). The reference diode now runs at the buffer's
   current density and also biases the switch gate, and VCAS comes from a leg 30 mV under VDD.
   The cascode is 240/400 um. tx gave 3.70 dBm at tt, 2.18 dBm at ss_hot, 3.29 dBm at ss_cold
   and 4.35 dBm at ff_cold. The gate swing at ss_hot was 0.31 V against the 0.65 V aimed for.
   The buffer drain cannot swing further at 1.08 V without the cascode device leaving
   saturation, and a series inductor or a gate-side resonator before the gate both gave less
   swing (hand runs, Q of 10), so the power is won with the higher gate bias instead.
3. Stability and pulling repairs (commit 35ae116) cost 0.3 dB each through the 220 ohm gate
   bias and the 1.7 ohm in the neutralization branch, and tx gave 2.04 dBm at ss_hot. An
   interstage inductor at the cascode node gained 0.6 dB at ss_hot in a hand run but made the
   buffer unstable (K of -5 at 13 GHz), and with enough series resistance to damp it the gain
   was gone.
4. On the extracted core (commit e4dccbb, `signoff run signoff/hak24e.toml`) the drawn drain
   wiring let C_sh drop from 186 fF to 46 fF and L_n went to 340 pH for the null. Output power
   was 3.13 dBm at ss_hot and 4.49 dBm at tt, the ss_hot target of 3 dBm met for the first time.
   With leg A trimmed for device stress (below), tx at ss_hot gave 3.15 dBm on commit 3c092bd.

## Gate drive short of the target

The target was 0.65 V of gate swing at ss_hot. A hand run of buffer and output stage with an
ideal tank sine of 0.59 V gave 0.42 to 0.47 V, and the whole circuit 0.28 to 0.31 V. The cascode
drain sits at VDD on its inductor, and at 1.08 V its trough must stay about 0.5 V up to keep the
cascode device out of triode, so the drain swings 0.55 V at most and Cc divides that further.
Most of the lost current goes into the capacitance of the cascode node (8.8 mA of the 12.8 mA
fundamental at ss_hot). The power is instead won by biasing the switch gate at the reference
diode's 62.5 uA/um.

## Tank pulled down by the wider buffer input

With M1 at 240 um the buffer input loads each tank side with about 107 fF instead of 67 fF, and
code 0 fell to 22.83 GHz at tt (VTUNE 0.6 V). The tank inductors went from 222 pH to 192 pH.

## Output stage unstable below 5 GHz

With the 400 um switch biased at 62.5 uA/um and its gate fed through 2 kohm, stab gave K = 0.32
at 2.5 GHz for the output stage and -11.5 at 2.95 GHz for the buffer at tt. The gate is nearly
lossless there, and below resonance the neutralization branch adds Cn to Cgd. A 200 ohm gate
bias alone left K at 0.82 at ff_cold, a series RC in the gate did not help, and 3.4 ohm in the
neutralization branch cost 0.9 dB. A 220 ohm gate bias with 1.7 ohm in the branch gives K of
1.42 at tt and 1.21 at ff_cold for about 0.6 dB at ss_hot (hand runs of the stab decks).

## Pulling through the bias

Into 2:1 the carrier moved 5.8 MHz at tt with L_n and 4.4 MHz without it. Stiffening VBN and
IREF with ideal capacitors in a hand run cut the shift to 1.2 MHz, so the carrier on the switch
gate reached the tail mirror through the 220 ohm gate bias and the reference node. RC filters on
VSW, VBN and the reference side gave 2.1 MHz with L_n and 3.9 MHz without it. A 75 fF MIM from
the cascode node into the dummy input then made the M1 Cgd injection common mode on the tank:
1.2 MHz with L_n and 1.4 MHz without it (hand runs at tt on the schematic core, code and VTUNE
held). On the extracted core with L_n at its null, the CI run of revision 69d1eea gives 0.90 MHz
with L_n against 2.15 MHz without it at tt, and the control is at least twice the shift at every
corner but ff_cold (1.55 against 1.92 MHz).

## Extracted core too slow to simulate

Magic writes each finger as a device, 467 MOS in the core, and one 4 ns whole-circuit run took
14 minutes instead of about 10 seconds. `layout/merge_fingers.py` merges the parallel fingers and
resistor parts of Magic's netlist back into multi-finger devices and keeps every extracted
capacitor, and both configurations point `extracted` at that netlist.

## Switch gate resistor shorter than the kit allows

XRGS was drawn 0.2 um long, under rppd's 0.5 um minimum, and the PCell quietly drew 0.5 um, so
LVS failed. It is now 262 um wide and 0.5 um long for the same 0.76 ohm.

## Oscillator pair over 1.65 V at ff_cold

With leg A at 300 uA the tank swung far enough at ff_cold that the pair saw 1.669 V Vgs and Vds
(`signoff run`, commit e4dccbb), over the project's own 1.65 V rows. Leg A went to 280 uA and
tx at ff_cold then gave 1.61 V, with 3.15 dBm still at ss_hot (commit 3c092bd).

## Leg A and the oscillator tail under vdsat at 1.08 V

`make headroom` on commit 3c092bd left XNA, the NMOS of leg A, 28 mV over vdsat at ss_hot and
31 mV at ss_cold against 50 mV. VBP is set by the tail's own Vsg, so it can only rise if the
PMOS diode and the tail run at a lower density.

1. A wider series PMOS under the diode lifted VBP but cut the tail current, and cost 0.18 dB at
   ss_hot (hand run, commit 3c092bd).
2. The diode doubled to 20 um (14 uA/um) with the tail widened from 165 to 330 um (hand runs
   of `make headroom` and `signoff sim ... tx --schematic` on the working tree). XNA then
   kept 104 mV at ss_hot and 95 mV at ss_cold, and ss_hot gained 0.4 dB on the schematic core,
   but the pair saw 1.73 V at ff_cold. At 300 um it was 1.654 V, and at 285 um 1.618 V (base
   1.612 V) with 2.08 dBm at ss_hot on the schematic core against 1.85 dBm before. The 285 um
   tail went in on commit 8e5c0f6. The wider diode row pushed the reference capacitor into the
   MID island's TopMetal1 spacing, so XCREF is now 24.4 by 25.5 um (0.93 pF) instead of 26 by 26.

The same record now lists the tail, which the plan also holds to 50 mV, and it does not meet it:
-135 mV at ss_hot, -74 mV at ss_cold and 12 mV at tt. The pair's Vgs at the tail current puts
CT at 0.89 V in a tx run at ss_hot (schematic), so the tail keeps under 0.2 V at 1.08 V whatever
its width. A 24 um pair (hand run of `make headroom`, 165 um tail) only moved the tail from
0.157 to 0.222 V at ss_hot, for 30 fF more on each tank side. The tail works as a triode
source at the slow corners. Holding it in saturation at 1.08 V needs a different oscillator
core, which stays open in the pending list.

## Crossings: pair stress at ss with 1.32 V, and the bank's end

`make crossings` on revision 63b1703 (docs/crossings.md) meets every binding row at the seven
crossings, but two of the project's own rows and one rule of the record are missed.

The oscillator pair sees 1.72 V (ss_cold_top) and 1.73 V (ss_hot_top) of Vgs and Vds against
the 1.65 V that the own rows hold at ff_cold. Slow devices raise the tank's common mode, and at
1.32 V the tail is in saturation and delivers its whole current, so the swing is largest there.
Leg A at 280 uA was already set for 1.61 V at ff_cold. A lower leg current would cost the swing
that ss_hot needs at 1.08 V, so the range from 1.08 to 1.32 V at the slow corner calls for
amplitude control, which the oscillator does not have yet.

At ff_worst_passives the trim takes code 0, the top of the bank. The channel is still covered
with 0.23 GHz to spare on each side, but no code is left above it. Three tank inductances were
tried with tune at the two crossings that use the bank's ends (hand runs of
`signoff sim benches/sweeps.toml tune`):

| L_tank (pH) | ff_worst_passives | ss_best_passives |
|---|---|---|
| 192 | code 0, 23.815 to 24.477 GHz | code 5 |
| 189 | code 0, 24.009 to 24.676 GHz | code 6, 23.810 to 24.475 GHz |
| 186 | code 1, 23.836 to 24.489 GHz | code 7, 23.718 to 24.378 GHz |

Moving the bank up only moves the end to the other crossing, because the corners with the
kit's worst-case and best-case MIM capacitance span about seven codes. The 192 pH tank stays.
A fourth band bit, or a larger step with more tuning per code, would leave a step in hand at
both ends.

## The kit's RF card on the pair, buffer and switch

Every MOS runs the sg13_lv card with rfmode=0, and the extracted devices carry pre_layout=0. The
kit's sg13_lv_nmos subcircuit takes rfmode as an instance parameter, and rfmode=1 switches the
instance to the NQS model (sg13g2_lv_nmos_psp_rf) with gate and substrate resistance and a wider
charge width. We compared the two cards on XMP and XMN in the oscillator, XM1, XM2 and XM1D in the
buffer and the switch XSW with `make rfmode` (`benches/rfmode.py`). It trims at rfmode=0 as tx does,
writes a copy of the merged extraction with rfmode=1 on those six devices (found by model, gate and
diffusion nets), and runs both cards for 20 ns at that code and VTUNE, with the figures taken over
the last 3 ns. Before each card's transient an operating point prints ngspice's expanded netlist,
and the bench stops unless the `_rf` model sits on exactly those six instances, and on none in the
rfmode=0 run.

At ff_worst_passives the rfmode=0 trim fails, because code 0 reaches only 23.80 GHz at VTUNE 0 with
the drawn oscillator, so both cards were held at code 0 and VTUNE 0 there.

| Corner | Code, VTUNE | Carrier, rfmode=0 | Carrier, rfmode=1 | Power, rfmode=0 | Power, rfmode=1 |
|---|---|---|---|---|---|
| tt | 0, 0.474 V | 24.119 GHz | 24.666 GHz | 4.33 dBm | -25.91 dBm |
| ss_hot | 0, 0 V | 24.152 GHz | no oscillation | 3.06 dBm | no oscillation |
| ff_worst_passives | 0, 0 V (held) | 23.796 GHz | 24.756 GHz | 5.35 dBm | -19.84 dBm |
| ss_best_passives | 3, 0.482 V | 24.124 GHz | no oscillation | 2.53 dBm | no oscillation |

| Corner | Tank, differential peak, rfmode=0 | rfmode=1 | Switch gate swing, peak, rfmode=0 | rfmode=1 |
|---|---|---|---|---|
| tt | 1.348 V | 0.286 V | 0.561 V | 0.031 V |
| ss_hot | 1.297 V | 15 pV | 0.453 V | none |
| ff_worst_passives | 1.350 V | 0.479 V | 0.649 V | 0.058 V |
| ss_best_passives | 1.139 V | 5 pV | 0.382 V | none |

The runs are `make rfmode` on commit 0f8885a for tt, ss_hot and ss_best_passives, and for
ff_worst_passives the same bench with `--code 0 --vtune 0` on commit 9dffa21, run by `signoff sim`
through a configuration outside the repository that includes `benches/sweeps.toml`. The core and the
oscillator are extracted. Every running tank held its amplitude within 0.06% over the window.

The cards differ by far more than 0.3 dB and 50 MHz. The rf card adds a gate resistance RGO of 40
ohm once per instance, whatever the number of fingers, because PSP gives each finger NF times RGO.
The bench prints the gate resistance that each card gives (the kit's lp_rg over the fingers): 40.5
ohm for XM1 and XM1D, 40.3 ohm for XM2, 40.4 ohm for XSW and 47.9 ohm for each pair device, against
0.42, 0.25, 0.25 and 7.2 ohm at rfmode=0 from the per-finger term that both cards share. At 24 GHz
the input of XM1 (about 215 fF, 31 ohm) and the switch gate (about 370 fF, 18 ohm) then look mostly
resistive (AC hand run of the single devices at their tt bias). The buffer inputs load the tank
through their coupling capacitors, which cuts the swing and at the slow corners stops the start-up,
and the switch gate gets a tenth of its drive or less. The same resistance hides part of the
buffer's input capacitance from the tank, so the carrier rises. Hand runs of the tx deck at tt (5
ns, rfmode=1 on one group at a time) put most of it on the buffer: the tank swung 0.58 V with the
buffer devices alone, 1.23 V with the pair alone and 1.38 V with the switch alone.

The rfmode=0 card is the one that matches the drawn fingers, and it stays the model of record. Our
devices are the kit's plain nmos PCell, and each finger's gate is contacted into a Metal2 strap at
its end (at both ends for XSW), so no resistance is shared by all fingers. The rf card's RGO stands
for the single gate feed of the kit's RF transistor cell (rfnmos, with its gate ring), and the kit's
LVS gives rfmode=1 to that cell only. With our layouts its result follows how the netlist groups the
fingers rather than what is drawn. A hand run at tt with the six devices written finger by finger
(ng=1 and m equal to the fingers, as Magic writes them before `layout/merge_fingers.py`) gave 0.79
ohm for XM1 and 0.89 ohm for XSW, and then 23.085 GHz, 2.64 dBm, 1.21 V of tank and 0.275 V of gate
swing. What is left of the gap comes from the rf card's charge width, 0.48 um more per finger (dwq,
with a longer charge length below 3 fingers), about a quarter more intrinsic capacitance on a 2 um
finger. That also stands for the RF cell's gate ring, while Magic already extracts the poly of our
straps.

Changing the model of record anyway would take, on the main branch:

1. `layout/merge_fingers.py` appends rfmode=1 to the merged lines of the six devices, because Magic
   does not carry rfmode: in vco the two NMOS with their gates on TANKP and TANKN, and in
   hak24e_core the NMOS with their gates on xbuf_ing, vcas, xbuf_ingd and xsw_gate. `with_rfmode` in
   `benches/rfmode.py` makes exactly this edit and stops on a device that does not match once.
2. The schematic lines XMP and XMN in `cells/vco.sp`, XM1, XM2 and XM1D in `cells/buffer.sp` and XSW
   in `cells/pa_switch.sp` get rfmode=1, so that runs with `--schematic` use the same card. The
   kit's netgen setup deletes rfmode and pre_layout before it compares, so LVS is unchanged.
3. `make extracted vco-extracted`, then `make signoff` and `make crossings`. The rfmode bench
   refuses a netlist that already sets rfmode, so it would have to be turned round to compare
   against rfmode=0.

With the card as it stands every power row would miss by 25 to 30 dB and the oscillator would not
start at ss_hot, so the buffer and the switch would have to be redesigned as well.

The 20 ns runs also show the trimmed carrier settling after the trim has read it. At tt the rfmode=0
carrier is 24.150 GHz from 3 to 5 ns, where tx reads it, and 24.119 GHz from 17 to 20 ns. The
varactor gate VARP falls from 0.474 to 0.436 V while the tank starts and climbs back over about 10
ns through its 5 kohm and the bench's 10 kohm VTUNE source (hand run of the same tt deck with VARP
saved). At ss_hot, with VTUNE at 0, the carrier does not move. Wherever VTUNE sits mid-range the
trim therefore reads about 30 MHz high, inside the 100 MHz half channel.

## Second harmonic at the port

The tx bench's new harmonic figures gave H2 at -18.9 dBc at tt and -17.0 dBc at ff_cold (CI
figures of revision f3fb090's circuit, extracted core), because the L-section is a low-pass
of Q 1.2 only. The shunt arm across the port is now a series trap of 90 pH and 121 fF, tuned
to 48.3 GHz, whose reactance at the carrier is -3 wL = -40.9 ohm, the same as the 161 fF it
replaces. In tx at tt H2 fell to -44.1 dBc and at ss_hot from -21.1 to -39.8 dBc, H3 stayed at
-41.4 and -45.8 dBc, and the trap's 1.4 ohm cost 0.17 dB at tt (4.31 dBm) and 0.22 dB at
ss_hot (3.04 dBm) (`signoff sim signoff/hak24e.toml tx`, extracted core). The lumped inductor
keeps its 24.15 GHz series resistance at 48 GHz, so a real coil with more loss there would
trap less deeply.

## Output stage slow to enable

The sequence bench, the whole circuit under hak24e_ctrl in d_cosim from fully disabled, never
saw a settled carrier: 30 ns after ready the port was still at -50 dBm at every corner. A longer
run at tt (2 ps step) gave 90% of the final power 344 ns after the request, 300 ns after ready.
When EN_PA rose, VBN and VSW charged from the 100 uA reference through the pass PMOS XPEN, whose
bulk sits at VDD while it passes 0.73 V, so the body effect left it barely on. About 5 pF of
filter capacitance, the switch gate and Cc hung on that path, and SWG climbed 3 mV/ns. Every
other bench holds EN_PA high from the operating point, so none showed it.

A hand bench (EN_PA stepped 5 ns into a whole-circuit run at tt, schematic core, 2 ps step)
measured the time from EN_PA to 90% of the final port power:

| Bias of the switch gate and the buffer input | 90% power after EN_PA |
|---|---|
| as built, 2 um pass PMOS from the reference | 139 ns |
| pass PMOS 20 um | 131 ns |
| pass PMOS with a parallel 4 um NMOS (transmission gate) | 120 ns |
| VBN always charged, the switch gate from its own 280 uA leg switched at VDD | 31 ns |

The last one went in. Its PMOS sits at a lower Vds than XPA, so the leg gave 45 mV less gate
bias than the reference diode at ss_hot with a 4.5 um diode, and 3.00 dBm in tx there with 3.6 um.
At 3.3 um tx gave 3.06 dBm at ss_hot and 4.98 dBm at ff_cold, with 1.62 V of largest device
stress (`signoff sim signoff/hak24e.toml tx`, extracted core). The 100 uA reference alone cannot
charge the filters faster, so VBN now
stays charged while the buffer is off (VCAS low cuts its current), and the switch gate takes a
copy of leg A into its own diode at 62.5 uA/um, switched by a PMOS at VDD and pulled down by
XNOFF. Its 2 kohm and 2 pF filter now serves no other node, so the carrier on the switch gate
reaches no bias leg. The leg costs 0.34 mW at tt, and the reference filter capacitor shrank to
13.8 by 25.5 um to make room in the bias row (core 19402 um2).

## S12 null at ff_cold after the switch gate leg

With the switch gate on its own bias leg (commit b72ee9e, CI run of e19c6b2) the S12 null of the
output stage moved from 23.5 to 22.8 GHz at ff_cold, 1.35 GHz under the carrier, while tt,
ss_hot and ss_cold sit at 24.0, 24.8 and 24.6 GHz. The leg's PMOS runs at a Vds that follows
VDD, so at 1.32 V the leg gives more current than leg A and the switch gate sits about 35 mV
above the reference diode's voltage, which adds Cgd. A shorter L_n would raise every null by
the same 1.5% and push ss_hot past 25.15 GHz before ff_cold reaches 23.15 GHz, so the spread
of 2 GHz between the corners, not L_n, has to come down. The pulling itself improved, because
the carrier on the switch gate no longer reaches VBN: into 2:1 the shift is at most half the
control's at every corner now (0.81 against 1.64 MHz at ff_cold, 0.35 against 1.87 MHz at tt).

## Headroom of the switch gate leg

`make headroom` on commit 9189130 leaves the leg's PMOS XPSW 15 mV over vdsat at ss_hot and
54 mV at ss_cold. At 1.08 V the leg stacks the enable PMOS (70 mV), XPSW (vdsat 0.23 V) and the
diode at the switch gate's bias (0.76 V), which leaves about 20 mV. Two attempts by hand runs of
the headroom bench (schematic):

1. The enable PMOS at 20 um instead of 10 um. It passes more current, the diode rises to
   0.805 V with a 3.3 um diode, and XPSW drops to -11 mV at ss_hot.
2. The leg switched at XPSW's gate instead (an NMOS passing VBP while enabled, a PMOS pulling the
   gate to VDD while disabled), so there is no series drop. XPSW then runs denser than leg A,
   its vdsat rises to 0.27 V, and with a 5.5 um diode holding 0.769 V at ss_hot it keeps 37 mV
   (71 mV at ss_cold). The gate's charge would also be dumped into VBP, the oscillator tail's
   gate, at every EN_PA edge.

Neither reaches 50 mV, and the second costs a disturbance of the tail, so the leg stays as
built and stands in the pending list. Lowering the switch gate's bias would buy the headroom
with output power at ss_hot, which has 0.06 dB over its 3 dBm target.

## Output-stage release and the ready count

The design review (R22, extracted core at tt) found that the buffer ran on for 60 to 90 ns after
EN_PA fell, because only the 31 uA sink discharged VCAS
and its 3 pF bypass, while hak24e_ctrl could raise EN_OSC with a new band two cycles after EN_PA
fell. ready also rose with EN_PA, before the port had its power. XNCO now pulls VCAS to VSS on
ENB. The release bench (schematic core, `signoff sim signoff/hak24e.toml release --schematic` on
commit b6afa29) leaves the buffer 0.20% of its 16.8 mA 10 ns after EN_PA falls at tt and 0.18%
of 18.3 mA at ff_cold. The logic now keeps EN_OSC low for at least 3 cycles (30 ns) after EN_PA
falls or a reset ends, and raises ready a fixed count after EN_PA.

The count was first set to 6 cycles (60 ns) from the 17 to 36 ns of the CI run of 449b9a2. The
sequence bench on the schematic core then gave 90% of the final power 30.9 ns after EN_PA at tt,
41.4 ns at ss_hot and 43.8 ns at ss_cold, which left only 16 ns at ss_cold (`signoff sim
signoff/hak24e.toml sequence --schematic` on the working tree before b6afa29). The count went to
7 cycles, and every corner now keeps at least 26 ns between 90% power and ready (same bench on
commit b6afa29).

The same runs give 1.89 dBm at ss_hot for the trimmed carrier, under the 2 dBm of the power row.
tx gives 1.81 dBm there on the same schematic core (`signoff sim signoff/hak24e.toml tx
--schematic`, commit b6afa29), so the shortfall belongs to the circuit, not to the sequence. The
schematic core lacks the drawn drain wiring that the 46 fF of C_sh was sized with, and the
extracted core gave 3.09 dBm at ss_hot in the CI run of 449b9a2. The row stays to be judged once
the core is drawn again with XNSM, XPSD and XNCO.

## Enable fault not caught

The planted fault that swaps the oscillator enable left a dead tank, and the start bench exited
with an error on it. signoff takes an error exit as no value rather than a failed row, so the
fault was never caught. A first repair that looked for a tank that never rose above the floor
still missed it, because the swapped enable lets the tank run before the edge and die after it.
start now runs for 5.8 ns and, when the tank is under the 0.1 V floor over the last nanosecond,
prints the 5.5 ns it watched as a lower bound on t90, which fails the 5 ns row.

## Band switches over 1.65 V

The off band switches saw 1.70 to 1.74 V at ff_cold because rhigh pull-ups held their drains at
VDD and the tank swing added on top. Each bit is now a differential switch whose off nodes are
pulled to the tank common mode (CT) through 65 kohm, and every band device stays at or below
1.34 V at ff_cold (hand transients at codes 0, 4 and 7).

## Varactor and band step

The kit's thick-oxide varactor stopped every transient above about 55 C with a timestep error,
so the varactor is a pair of thin-oxide MOS devices (NMOS in inversion, PMOS in accumulation),
AC-coupled through 97 fF and fed from VTUNE through 5 kohm. A DC-coupled NMOS alone kept its
transition near 0.35 V and Kv fell to 0.09 GHz/V above 1 V. The first band step was 0.84%
instead of 1.6% because an off switch to ground left much of its MIM on the tank; larger MIMs
and differential switches fixed that. 110 fF of varactor coupling let the gate oxide reach
1.655 V at ff_cold with VTUNE at 1.2 V, and 97 fF gives 1.641 V.

## Start-up with a narrow pair

With a 14 um pair and the enable switch at the top of the tail, start-up took 3.6 ns at ss_cold
because the tank common mode only settled after the start-up kick had ended. The enable switch
now sits in the pair's common source and the tank is precharged while disabled (1.06 ns). Pairs
of 10 and 12 um did not start at ss_hot with VDD 5% low.

## Supply pushing

The first cut pushed -1.23 GHz/V at tt. Moving the band bias off VDD, AC-coupling the varactor
and taking the enable switch out of the tail's headroom brought it to about -240 MHz/V at tt,
-28 MHz/V at ss_hot and -252 MHz/V at ff_cold (tx). A local low-density tail mirror made it
worse (-973 MHz/V) and so did level-shifted pair gates (-540 MHz/V at tt), so both were dropped.
The tt figure is still over the 200 MHz/V target and stands in the pending list.

## Layout

The drawn core first failed DRC on via arrays rounded to the grid cut by cut (V2.b), on stacked
resistor parts 0.3 um apart (pSD.b, EXTB.b), on a 20 um wide VSS strip 0.3 um from the drain
band (M3.f) and on a 1.52 um TopMetal1 bridge (TM1.a). Each was fixed in `layout/core.py`: arrays
snapped as a whole, 0.4 um gaps, a 9 um strip and a 1.7 um bridge. As the core grew, the bottom
plate of C_sh, the VSS track's tie and a VSW riser came loose, so their positions are now
computed from stack heights and rail ends.

## Oscillator layout

The first floorplan of `layout/vco.py` put the enable switch between the pair and the band
switches and gave each band capacitor the slice of its switch, so the tank capacitors hung off
two TopMetal1 spines 2 um apart and 45 um long, with CT on TopMetal2 between them. Its
extraction gave 19.3 fF from TANKP to every other net, 4.3 fF of it to TANKN and 1.4 fF to CT
(make vco-caps on that floorplan, not committed). The long parallel spines were the cause. We
moved the four tank capacitors of each half into one column beside the pair with their top
plates bridged, and the enable switch under the band switches with SRC on Metal5 down the axis,
which gave 15.2 fF. Narrowing the pair's Metal2 bands to 0.35 um, spacing them as far apart as a
2 um finger allows, and moving the TopMetal1 stacks 0.36 um off the fingers and XCVP 1 um from
them brought it to 13.6 fF, with 1.86 fF to TANKN and 2.66 fF to SRC. Most of what remains to
SRC and TANKN lies in the pair's fingers themselves, where each contact strip runs 2 um beside a
gate on another net.

Three more failures on the way: TopMetal1 notches of 1.1 um between a top plate and the spine
(TM1.b), because the cmim PCell insets its top plate by an amount that depends on the size
(0.22 um at 8 um, -0.05 um at 3.68 um), so the bridges are now drawn from the plate the PCell
made; Metal2 of 0.138 um2 under the via stacks on the rhigh heads (M2.d) and a 0.4 um SalBlock
gap between the rhigh parts (Sal.b), fixed with wider stacks and a 1.4 um pitch; and an open
bottom plate on bit 2 in LVS, because its switch column is taller than its capacitor and the SP
via landed above the plate. The SP line now sits where the capacitor and the switch's drain band
overlap, and the script stops if they overlap by less than 0.5 um.

## Tool traps in the logic and model benches

- Icarus 13 gets `!$isunknown({a, b, c})` wrong on a concatenation: it gives 0 even when every
  bit is known, in an assignment, an `if` and a task argument. `$isunknown` of one vector is
  right. The reset test uses `(^{a, b, c}) !== 1'bx` instead.
- The model declares `timeunit 1ps; timeprecision 1fs`. A testbench with no timeunit of its own
  then stops Verilator with TIMESCALEMOD, and in Icarus runs in 1 s units, so `#100` next to the
  model's 5 ps steps never ends. Every testbench declares its own timeunit.
- The model steps every 5 ps, so its outputs trail its inputs by up to 5 ps, and the ctrl bench
  samples them a clock edge later. Icarus runs about 1.1 s for each simulated microsecond, so the
  ctrl bench runs 40 us.
- The flow's ihp-sg13g2 platform carries revision 0.1.3 of the sg13g2_stdcell Liberty, the kit
  0.1.4. The flow's repairs and the final timing both read the kit's copies.
- ngspice with d_cosim stopped with "Timestep too small ... trouble with node vlogic#branch" at a
  bridge edge when the pin buffers were fed straight from an ideal source. 0.1 ohm in series, as
  for every supply of the benches, cured it.
- ngspice 45's PWL current source rejects `td=`, and the kick's times are written with four
  digits, so a kick moved past 10 ns repeats time points. The sequence bench shifts the pairs
  itself.

## Bench: too few crossings

The first trim runs were 3.5 ns long with the frequency taken after 1.8 ns. That leaves 39 rising
crossings, one short of the 40 that the measurement rules ask for, so the tx bench refused to give
a figure. Trim runs are now 4 ns long.

## Bench: slow tuning-voltage search

The tuning curve of a MOS varactor bends hard, so plain regula falsi crept in from one side and
took 7 runs to settle VTUNE within 3 MHz. The search now uses the Illinois form of regula falsi,
starts from the mid-range point that the code search already measured, and stops within 10 MHz,
which the 200 MHz channel allows.

## Bench: the leak window of the sequence

The sequence bench took the leak from the request to ready. With ready now counted after EN_PA,
that window would hold the output stage's own rise to 90% as leak, and for the second request it
would take in the first transmission's tail after the release. The leak is now the largest
one-period port power from each EN_OSC edge to its EN_PA edge, and the release bench holds the
tail (buffer current 10 ns after EN_PA falls).

## Sign-off: a pending row left behind

The clean-clone CI run of e19c6b2 ended SIGNOFF FAIL on one item only: the pending list still
held the row for model_agreement after the model bench had met it, and signoff asks for a row
under which nothing fails to be removed. The row had been taken out in the working tree but
not committed. The list was committed on 2a4fcf7, and the runs of 449b9a2 and later pass.

## Records: revision marked dirty by the documents

The sweep records take the revision when the sweep starts, and `git describe --dirty` marked it
dirty while the README and datasheet were being edited beside a run, although no circuit or
bench file had changed. The records now mark a revision dirty only when a file outside docs/
and the README differs from it.

## Model: output stage fitted to the run it was judged against

The model bench took K_DC and K_RON from the drive run's own supply and port power, so the
model returned that run's power whatever its load, switch and match loss were. Its equation
also had the ideal constant upside down: the finite-feed stage delivers 1.365 V^2/R, and the
model gave V^2/(1.365 R). The fit hid this by landing on K_DC = 0.76, close to 1/1.365. The
constants are now derived in `benches/output_stage.py` and nothing is fitted to a whole-circuit
run. The attempts below are schematic, at tt unless named, and in hand runs.

1. The ideal stage with one on-resistance from the switch's DC run, averaged over the ideal
   switch current at the measured gate swing (3.56 ohm), gave 5.17 dBm against 3.86 dBm from
   the whole circuit, and moved 0.55 dB over the VDD range where the circuit moves 0.91 dB. With
   a 0.42 V sine on its gate the switch conducts about 70% of the period and carries current
   while the drain rises, so it is no switch. The stage is now solved by harmonic balance with
   the switch's measured channel at the measured gate drive.
2. A time-domain solution of that channel in the ideal network, its feed and shunt scaled to
   the match's load, came within 0.4 dB, but under the planted L-section fault it gave 2.34 dBm
   where the circuit gives -0.09 dBm, so the fault would have passed. The drain network now comes
   from the match's AC run at ten harmonics, and model_match gives 0.24 dBm under the fault.
3. The drive run with the drain held at VDDPA swung the gate by 0.50 V instead of 0.42 V, because
   the drain's swing reaches the gate through the switch's capacitances. The drain keeps its
   match in the drive run, whose port power is not used.
4. Tank sources that started away from their mean put a step into the buffer's coupling
   capacitors. It takes over 10 ns to die away, and left the gate swing 15% short at 5 ns. The
   sources now start at their mean.
5. The switch's drain admittance taken with its gate at 0 V left the model 0.52 dB high. Taken
   at the gate's bias, with the gate held and the channel's own conductance from the DC sweep
   taken off, it leaves 0.18 dB (model bench at tt).
6. At ss_hot the model scaled power with VDDPA^2 and missed the top of the VDDPA range by 0.51 dB
   (model bench, ss_hot). The switch carries more current at the higher supply with the same
   drive. The on-resistance now also has its own value at both ends of VDDPA, from the same
   solution, which leaves 0.36 dB there.

## Oscillator stress at the kit's 1.6 V

The kit's LV card rates Vgs, Vgd, Vds and Vgb at 1.6 V, and the pair reached 1.618 V at ff_cold
and 1.73 V at ss with 1.32 V, because the tail leaves triode as VDD rises and the tank grows with
it. Once the bulk is counted, the pair's Vgb (its gate against the substrate) is the largest
figure: the single-ended tank peak. A supply feed-forward leg (cells/bias.sp, XRFF1 to XPFO)
feeds current into VBP above a knee in VDD, so less of leg A reaches the tail's diode, and
the switch gate leg has its own mirror of IREF so the leg never moves the switch bias. The
attempts below are tx (and where named tune and start) from `signoff sim signoff/hak24e.toml
BENCH --corner C` on working trees, with the core and the oscillator extracted, tanks at 176 or
179 pH. "top" is the corner at 1.32 V and 0.38 V. Stress is the largest held figure, always the
pair's Vgb.

| Attempt | Feed-forward leg | ss_hot power (dBm), differential amplitude (V) | ss_cold, ss_cold top, ss_hot top stress (V) | ff_cold power (dBm), amplitude (V) |
|---|---|---|---|---|
| A3 | 10 kohm, knee from a 1.1 um copy of IREF, gain 4 | 2.89, 1.106 | 1.518, 1.560, 1.489 | 4.64, 0.974 (code 7) |
| A4 | 5 kohm, 2.2 um copy, gain 3 | 3.04, 1.185 | 1.545, 1.650, 1.590 | 4.81, 1.089 |
| A5 | 5 kohm, 1.9 um copy, gain 5 | 2.93, 1.129 | 1.536, 1.471, 1.344 | 1.30, 0.472 |
| A6 | as A5, leg capped by a 0.3 um copy of IREF | 2.99, 1.159 | 1.537, 1.622, 1.613 | 4.97, 1.269 |
| A7 | cap 0.6 um | 2.97, 1.148 | 1.537, 1.581, 1.544 | 4.89, 1.164 |
| A8 | cap 1.2 um (the design) | 2.95, 1.140 | 1.563 in start, 1.579 in tune, 1.464 | 4.67, 0.989 |

The knee is an NMOS Vgs plus a resistor drop, so it comes later at the slow and cold corners,
which are the ones that need the leg most, and earlier at ff_cold, where an uncapped leg starved
the tank (A5). The cap (XNFL) holds XNFO under about 75 uA, five times that at VBP (an estimate from the reference's current density, not a run). The same temperature
dependence sets ss_cold against ss_hot at 1.08 V: ss_cold runs a larger tank at the same leg
current, so more leg A current for ss_hot's drive (XNA 5.1 um, a hand run) took ss_cold at
1.08 V to 1.589 V and ss_cold top to 1.712 V. The largest stress is now in the start bench at ss
with 1.32 V (1.616 V, EN_PA low, so the buffer does not load the tank) and at VTUNE 0 in tune
(1.579 V). An amplitude loop with a detector referred to the pair's own threshold would hold
the peak over temperature too; it stays the open fix, with its stability shown by transient.

The varactor's gates reached 1.68 V at VTUNE 1.2 V at ff_cold. The NMOS and PMOS varactors are
now twice as wide (16 and 10 um), which takes the gate swing from about 0.66 to 0.58 of the tank's
and, with the feed-forward, keeps every varactor under 1.5 V in tune. The wider varactor widened
each code's range (23.76 to 24.67 GHz at ss_cold, code 1) and added fixed capacitance, so the
tanks went from 192 to 179 pH. Tanks of 176 pH put ff_cold at code 7 (A3).

Two changes cost power at ss_hot on the way. The switch gate leg's own PMOS diode first copied
280 uA through the same enable switch as XPSW, whose larger drop put XPSW deeper into triode and
took the gate bias 20 mV down (2.75 dBm at ss_hot). A wider enable switch (15 um) and 94 uA in
the diode brought 2.84 dBm. A larger buffer coupling capacitor (13 um) would have added drive
but moved code 0 to 23.27 GHz at ss_hot (hand run), so it stays at 10 um.

With the wire loads and the tank at 172 pH (see "Wire loads on the match and the
top level") the start bench at ss with 1.32 V gives 1.593 V (clean-clone `.ci/run` of a60675d),
under the kit's 1.6 V by 7 mV, so that row is met. The 1.55 V window is still not, and the margin
is too thin to count as closed for the pair; the amplitude loop stays the fix.

## Bank ends at the crossings against tank Q

`make crossings` on a22f63c trimmed at code 0 at ff_worst_passives (fast transistors, the kit's
worst-case passives, whose MIMs are 10% larger) and code 7 at ss_best_passives (slow, hot,
1.08 V, MIMs 10% smaller). The two crossings lie about 6.3 codes apart, so the bank's six inner
codes cannot hold both. We tried larger band steps, with the tank inductance moved so that the
two crossings sit inside the bank. The runs are hand runs of `signoff sim signoff/hak24e.toml
tune|tx --corner C` and `signoff sim benches/sweeps.toml tune|tx --corner C` on working trees of
a89106f with the oscillator drawn and extracted. Codes are those tune chose, power is tx's.

| Attempt | Band MIMs a side (fF), switches (um, finger) | L_tank (pH) | Codes tt, ss_hot, ff_cold, ff_worst, ss_best | ss_hot, ss_best, ff_hot_low power (dBm) |
|---|---|---|---|---|
| today | 11, 21, 40; 10, 20, 40 (2 um) | 172 | 3, 1, 5, not run, 7 | 2.74, 1.72, not run |
| B1 | 15, 26, 52; 14, 26, 52 (2 um) | 161 | 3, 2, 5, 1, 6 | 2.47, 0.21, 1.75 |
| B2 | as B1, switches 20, 40, 80 (2 um) | 161 | not run, extracted netlist edited by hand | not run, 1.57, not run |
| B3 | as B1, switches 20, 40, 80 (4 um) | 161 | 3, not run, not run, 0, 6 | not run, 1.63, not run |
| B4 | 17, 31, 60; 20, 40, 80 (4 um) | 158 | 2, 1, not run, 0, 5 | 2.55, 0.89, not run |

B1 keeps both crossings off the bank's ends (the middle of code 1 lies 0.6 of a step above the
end at ff_worst_passives, code 6 0.3 of a step below it at ss_best_passives), but costs 1.5 dB
at ss_best_passives. A bank that covers more must hold more capacitance at the middle code, so
the tank inductance falls with it (172 to 161 pH), and with the inductors' fixed Q the tank's
parallel resistance falls in proportion. At 1.08 V and 105 C with the smaller MIMs the output
stage is only just switched (gate from 0.46 to 1.05 V), so the tank amplitude's 10% loss (0.86
to 0.77 V) costs most of the power. Wider band switches (B2, B3) recover most of that but leave
more off capacitance, which shrinks the step and puts ff_worst_passives at code 0 again, and
larger MIMs with them (B4) fall back to 0.89 dBm. B2's 40-finger switch also shorted CT to the
substrate in the drawn oscillator. Every attempt lowers the power at the weakest crossing, which
already misses the specification's 2 dBm, so the bank stays as it was. The trade goes the other
way once the drive chain has margin at 1.08 V: then B1 or B3 with a shorter tank inductor is
the fix, or a fourth band bit, which needs the same capacitance at its middle code.

## S12 null under 18 GHz at ff_cold with a stronger switch gate leg

With the switch gate leg's own mirror at 94 uA (XNSM 1.5 um, so about 375 uA in XPSW), the stab
bench at ff_cold found no S12 null between 18 and 32 GHz, and stab failed there (`make signoff`
on bc1ab02, extracted core). The higher gate bias raised the switch's Cgd, and the null moved to
about 15 GHz. The mirror went back to 70 uA (XNSM 1.12 um), which puts the null at 22.9 GHz at
ff_cold again (`signoff sim signoff/core.toml stab --corner ff_cold` on 9397f66). It cost about
0.14 dB at ss_hot.

## Wire loads on the match and the top level

The match and the top level had no wire loads. They now carry plain capacitors from a floorplan
estimate (cells/hak24e.sp and cells/match.sp give each route's length, width and layer): 10 fF on
each tank node, 7.5 fF on CT, 8 fF on BUFD, 7 and 4 fF on L_n's leads, 6 fF on the drain, 12 fF on
the series node (with C_s's Metal5 bottom plate) and 10 fF at the port. With the old values the
carrier fell by about 1.3 codes and the drain load moved, so the parts were re-centred in the order
of the frequency plan. Figures are tx and stab from `signoff sim signoff/hak24e.toml` on working
trees, oscillator and core extracted, match schematic.

| Step | Change | Result |
|---|---|---|
| tank | 179 to 172 pH, for 10 fF on about 243 fF a side | trim codes unchanged: 3 at tt, 1 at ss_hot (tune) |
| L-section | L_s 205 to 210 pH, L_p 90 to 93 pH, C_p 8.9 to 8.7 um | drain sees 20.35 ohm and 95.7 pH at 24.15 GHz against 20.34 ohm and 95.6 pH before, trap null at 48.4 GHz (AC run of the match alone) |
| L_buf 84 pH | first guess, 8 fF on about 510 fF | 3.96 dBm at tt, 2.58 at ss_hot (2.81 before the wire loads) |
| L_buf 86, 82, 80, 78, 76, 74 pH | ss_hot: 2.48, 2.67, 2.73, 2.77, 2.79, 2.77 dBm; tt: 4.00 (82), 4.03, 4.05, 4.05, 4.03 | 78 pH kept: the top is flat from 74 to 80 pH. ff_cold at 78 pH gives 4.53 dBm, 0.91 V peak drain and 1.335 V largest stress |
| C_sh 5.2 um | for the drain's 6 fF | 2.59 against 2.58 dBm at ss_hot, so C_sh stays at 5.5 um and the core's layout is unchanged |
| L_n 340 pH, L_buf 84 pH | checked before L_buf moved | S12 null 24.12, 24.96, 24.83 and 22.95 GHz at tt, ss_hot, ss_cold and ff_cold, as before; least K of the output stage 1.26 to 1.62 |
| L_n 340 pH, L_buf 78 pH | the buffer's load sits in the neutralization loop | stab failed at ff_cold: S12 had only a dip at 15.8 GHz and a shoulder at 22.6 GHz, no minimum between 18.15 and 32.1 GHz (clean-clone `signoff run signoff/core.toml`); the null at tt fell to 23.41 GHz |
| L_n 330 pH | | nulls 24.17, 25.18 and 25.02 GHz at tt, ss_hot and ss_cold, none inside the window at ff_cold |
| L_n 300 pH | | nulls 26.14, 26.86, 26.76 and 25.17 GHz; least K at ff_cold 1.15 |
| L_n 320 pH (kept) | | nulls 24.87, 25.76, 25.63 and 23.53 GHz, least K 1.25 to 1.75; tx gives 4.03, 2.74 and 4.53 dBm at tt, ss_hot and ff_cold (2.77 at ss_hot with 340 pH). ff_cold now trims at code 5 |

The 85 pH buffer load was already on the high side of its optimum before the wire loads: the
switch gate swing at ss_hot went from 0.38 V at 84 pH to 0.41 V at 78 pH. ss_hot stays under its
3.06 dBm target (pending row ss_hot_drive). The S12 null now lies within 0.62 GHz of the carrier at
ff_cold but 1.61 GHz above it at ss_hot. The null at ff_cold has a second, deeper dip near 16 GHz
beside it, so L_n keeps some room on the short side rather than centring the spread.

## Drive chain by finger

The kit's PSP card gives a device written finger by finger (one instance a finger, as Magic
extracts it) about 0.6 fF more gate capacitance a finger than the same device written with ng
fingers. With all six RF devices in that form the trim at tt had moved from code 3 to code 0 and
the output power from about 4.1 to -0.2 dBm. To find the device that carries the loss, each of
XMP and XMN in the oscillator and XM1, XM2, XM1D and XSW in the core was left finger by finger
alone (`layout/merge_fingers.py --by-finger`), with every other device merged, and then all six
together. Each form runs tx at tt with its own trim. "merged" is the netlist of record.

This record was made by `make by-finger` on revision b325ef9, which runs
`signoff sim benches/sweeps.toml tx --corner tt --samples 0` once for each form, with `-D vco_netlist=...`
and `-D core_netlist=...` for the forms that change a block. The oscillator and the core are
extracted, and the match and the inductors are schematic. The swing of the switch gate (SWG) is
half its peak to peak, and the tank amplitude is the differential one.

| Form | Band code | VTUNE (V) | Carrier (GHz) | Output power (dBm) | Drain efficiency (%) | Switch gate swing (V) | BUFD peak (V) | Tank amplitude (V) |
|---|---|---|---|---|---|---|---|---|
| merged | 3 | 0.524 | 24.148 | 4.03 | 35.2 | 0.492 | 1.828 | 1.098 |
| XMP | 2 | 0.493 | 24.148 | 4.05 | 35.3 | 0.499 | 1.837 | 1.118 |
| XMN | 2 | 0.495 | 24.148 | 4.06 | 35.4 | 0.500 | 1.838 | 1.117 |
| XM1 | 2 | 0.524 | 24.148 | 3.70 | 32.3 | 0.398 | 1.708 | 1.108 |
| XM2 | 3 | 0.547 | 24.147 | 3.57 | 31.0 | 0.366 | 1.663 | 1.089 |
| XM1D | 2 | 0.584 | 24.147 | 4.04 | 35.2 | 0.496 | 1.833 | 1.116 |
| XSW | 3 | 0.549 | 24.147 | 2.63 | 23.8 | 0.276 | 1.603 | 1.093 |
| all six | no figures: stopped: Magic's netlists of both blocks unmerged ran one 4 ns trim run in 17 minutes, so the form was left out |  |  |  |  |  |  |  |

The table was written from the sweep's run folders after the all-six form was stopped. Before
the wire loads, "Review of the drawn oscillator" (R34) found 4.11 dBm merged and -0.17 dBm at
code 0 with all six by finger.

The tank does not carry the loss: either device of the pair alone moves the trim down one code,
as its added capacitance on the tank should, and leaves the tank amplitude and the output power
where they were. The dummy input XM1D costs nothing. The loss is in the drive of the switch gate,
and most of it in the switch itself: XSW alone costs 1.40 dB and 11 points of drain efficiency,
with the gate swing down from 0.49 to 0.28 V and BUFD from 1.83 to 1.60 V, at an unchanged tank.
Its 80 fingers add about 50 fF of gate capacitance (0.6 fF a finger) to the series pair Cc and switch gate, which
the 78 pH buffer load resonates near 24 GHz, so the resonance falls under the carrier. XM2 at
BUFD costs 0.46 dB and XM1 behind the input coupling capacitor 0.33 dB, both through the same
gate swing. The three together come near 2.2 dB. The rest of the 4.2 dB seen with all six was not
separated here; the trim's move to code 0 with the pair by finger is one candidate. The fix to try first is a
drive resonance with margin on the switch's gate capacitance: a lower-Q BUFD node or a gate-side
resonator whose frequency depends less on Cgs, with the merged form's ss_hot held.

## Drive chain by finger: all six and the buffer load

Written with m, a device left by finger is one ng=1 instance that ngspice runs as fast as the
merged device, and it gives exactly the drain current and gate capacitance of Magic's separate
fingers (a hand deck of XSW's 80 fingers at 0.6 V and 0.5 V: 9.742 mA and 650 fF at 24 GHz both
ways, against 492 fF for the same switch written with ng=80). `layout/merge_fingers.py
--by-finger` now writes that form, so the all-six form finishes and CI runs it (the by_finger
bench). The runs below are `signoff sim signoff/hak24e.toml tx --corner tt --samples 0` with
`-D vco_netlist=...` and `-D core_netlist=...` pointing at the all-six netlists, on working
trees of ea4d7c6, with both blocks extracted.

| L_buf (pH) | Form | Code | Output power (dBm) | Switch gate swing (V) | BUFD peak (V) |
|---|---|---|---|---|---|
| 78 (the design) | merged (make by-finger on b325ef9) | 3 | 4.03 | 0.49 | 1.83 |
| 78 | all six by finger | 0 | 0.33 | 0.16 | 1.43 |
| 68 | all six by finger | 0 | 1.51 | 0.20 | 1.50 |
| 62 | all six by finger | 0 | 2.13 | 0.24 | 1.55 |

All six by finger cost 3.7 dB at the design's buffer load and move the trim three codes down,
to the bank's end. A shorter buffer load recovers the by-finger form, but its best lies at or
below 62 pH while the merged form peaks at 78 pH (the scan of "Wire loads on the match and the
top level"), so no buffer load keeps both forms within 1 dB. That is a resonance at BUFD too
sharp for a 20% change in the capacitance it tunes, and re-centring alone can't give margin on
both forms. Less of the switch's gate capacitance in the resonance (a smaller share of Cgs in
the series pair with Cc, or a lower-Q BUFD node) is the next attempt, with the merged form's
ss_hot held at 2.74 dBm. The own row by_finger_power stays pending with these figures.

## CI: the sequence starts last

The sequence bench runs about 19 minutes a corner, against at most 10 for any other run, and it
starts last, so the end of CI runs four processes on eight cores. Listing its [[bench]] first
did not move it, and neither did its rows in a file included ahead of the locked limits: in both
clean-clone runs signoff started tx, tune, pull and pn first, in the order of the locked rows,
and the own rows' benches after them. The sequence's start cannot be moved from the
configuration, so its wall time has to come down by CPU savings elsewhere (docs/cpu-budget.md).

## L-section fault patch left behind by the re-centred match

The clean-clone CI run of a60675d failed its faults check: `tests/faults/lsection_reversed.patch`
still named the trap's old line (90 pH), so it no longer applied to `cells/match.sp` once the trap
went to 93 pH. The patch was written again on the new lines. An AC run of the turned-round match
alone gives 42.9 ohm at the drain, and `signoff sim signoff/hak24e.toml model_match` on a patched
copy gives -0.66 dBm at ss_hot and 0.43 dBm at tt, so the fault fails its row as before.

## Enable-polarity fault patch left behind by the tail filter

The clean-clone CI run of 7ebf140 failed its faults check: `tests/faults/enable_polarity.patch`
still carried the oscillator's device table as it was before the tail filter (XTAIL's gate on
VBP, no XCTG), so it no longer applied to `layout/vco.py`. The patch was written again on the new
lines, and `signoff run signoff/hak24e.toml --only faults` on the working tree catches it as
before: start gives 5.5 ns at every corner against 5 ns. As with the L-section patch, a change
to a patched file needs its fault patches written again.

## Tail gate filter and the bias path in pn

The tail's gate is now VBPF, fed from VBP through XRTG (5 kohm rppd) and held to VDD by XCTG, a
PMOS of ten 4 um fingers in inversion. An AC run of XCTG alone at a source-gate voltage of 0.6 V
gives 10.3 pF at tt, 9.7 pF at ss_hot and 11.0 pF at ff_cold, so with the tail's own gate the
corner is near 3 MHz. The supply feed-forward leg still feeds VBP, ahead of the filter. The pn
bench counts two new parts. Kvbp comes from two short runs at the held trim with a source in
series with the tail's gate at plus and minus 10 mV, and multiplies the tail gate node's noise
from `.noise` of the whole circuit at 10 MHz. The centre tap adds the own drain current noise of
the tail and of the enable switch, each device alone with its terminals held at their mean
voltages of the running oscillator, times the carrier's slope for a current of plus and minus
0.4 mA into CT. XCTG is drawn under the decoupling capacitor, at the far end from the tank, and
the drawn oscillator grows from 48.4 by 107.4 um (5200 um2) to 48.4 by 134.0 um (6487 um2);
`signoff run signoff/vco.toml` passes on it.

The figures below are `signoff sim signoff/hak24e.toml pn --corner C --samples 0` with the
oscillator and the core extracted. "Before" is the new pn bench on an export of 0ed31de with its
own extraction, so it shows what the unfiltered VBP costs. "After" is a working tree of 1d56b02.
The old bench gave -117.62 dBc/Hz at tt and -116.78 at ss_hot on 0ed31de.

| Figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| Tail gate noise at 10 MHz (nV/rtHz) | 21.1 | 5.83 | 21.6 | 5.81 |
| Kvbp (GHz/V) | 1.066 | 1.100 | -0.253 | -0.244 |
| Tail gate part (dBc/Hz) | -115.97 | -126.86 | -128.26 | -139.96 |
| Centre tap slope (MHz/mA) | -30.3 | -31.3 | 16.9 | 16.6 |
| Tail and switch own noise (pA/rtHz) | 55.1, 52.3 | 55.4, 52.3 | 55.0, 49.3 | 55.0, 49.3 |
| Centre tap part (dBc/Hz) | -135.76 | -135.47 | -141.09 | -141.24 |
| Leeson part (dBc/Hz) | -124.56 | -124.59 | -123.86 | -123.84 |
| Tuning line part (dBc/Hz) | -119.57 | -119.58 | -118.79 | -118.78 |
| Varactor bias resistors part (dBc/Hz) | -125.62 | -125.63 | -124.38 | -124.38 |
| Estimate (dBc/Hz) | -113.68 | -117.08 | -116.47 | -116.74 |

At ss_hot the tail is in triode, and the carrier moves little and the other way with its gate,
so the bias path matters only at the typical and fast corners. Kvbp at ss_hot rests on a 5 MHz
difference between the two runs, so it is good to about a fifth. After the filter, ff_cold gives
a tail gate part of -127.53 dBc/Hz (Kvbp 1.098 GHz/V, 5.41 nV/rtHz) and an estimate of -118.48,
and ss_cold -131.15 (1.081 GHz/V, 3.62 nV/rtHz) and -118.62.

The EN_OSC edge pulled the unfiltered VBP down by 49 mV at tt and 52 mV at ss_cold with 1.32 V
for about a nanosecond, and the extra tail current overshot the tank. Behind the filter the tail
gate moves 4 mV. The start bench (`signoff sim signoff/hak24e.toml start --corner C --samples 0`,
same trees) gives:

| Corner | t90 before (ns) | t90 after (ns) | stress before (V) | stress after (V) |
|---|---|---|---|---|
| tt | 0.976 | 1.091 | 1.418 | 1.388 |
| tt, 1.32 V | 0.849 | 1.003 | 1.409 | 1.376 |
| ss_hot | 2.422 | 2.450 | 1.460 | 1.465 |
| ss_hot, 1.32 V | 1.466 | 1.593 | 1.477 | 1.474 |
| ss_cold | 1.339 | 1.370 | 1.546 | 1.532 |
| ss_cold, 1.32 V | 0.817 | 0.901 | 1.593 | 1.535 |
| ff_cold | 0.613 | 0.793 | 1.376 | 1.376 |

Start-up is up to 0.18 ns slower without the kick's extra current, and the pair's peak over the
edge at ss_cold with 1.32 V falls from 1.593 to 1.535 V. Note that VBPF settles with a time
constant near 50 ns while the whole-circuit benches run 4 to 6 ns. With EN_PA low, VBP rises
about 10 mV once the tank runs, and VBPF is still 12 mV short of it when the start run ends, so
its final amplitude (1.15 V at tt against 1.08 V before) lies above the settled one. The tail
current falls as VBPF follows, so the peak does not grow after the run.

The tx bench (`signoff sim signoff/hak24e.toml tx --corner C --samples 0`, same trees):

| Figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| Code, VTUNE (V) | 3, 0.5242 | 3, 0.5222 | 1, 0.6007 | 1, 0.6012 |
| Carrier (GHz) | 24.148 | 24.146 | 24.164 | 24.163 |
| Output power (dBm) | 4.034 | 4.050 | 2.744 | 2.749 |
| DC power (mW) | 30.89 | 31.06 | 26.08 | 26.11 |
| Oscillator's DC power (mW) | 4.47 | 4.52 | 4.12 | 4.13 |
| Differential tank amplitude (V) | 1.098 | 1.104 | 1.107 | 1.105 |
| Pushing (MHz/V) | 97.8 | 97.8 | 341.9 | 344.0 |
| Largest held stress (V) | 1.369 | 1.344 | 1.440 | 1.434 |

The filter moves the trim by 2 mV of VTUNE at tt and costs 0.17 mW at tt, within the 4 to 6 ns
runs where VBPF has not followed VBP's small rise. pn now takes 225 CPU-seconds at tt against 179
before, for its four extra runs.

Two attempts failed on the way. The first drawing of XCTG had a single well tie under fingers of
22.5 um, whose far ends lay over 20 um from it (LU.a), and two 11 um Metal2 bands, which took the
wide-metal spacing of 0.6 um to the gate strap (M2.f). It now has a tie above and below and six
bands of 3.5 um joined by the VDD lines. The first before-runs ran in the working tree after
`cells/vco.sp` had changed, and `signoff sim` refused the old extraction as not matching the
schematic, so the before-runs went to the export of 0ed31de.
