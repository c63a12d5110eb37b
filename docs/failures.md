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

The signoff run of CI (schematic, trimmed for 24.15 GHz at each corner) gives -0.04 dBm at ss_hot
and 1.71 dBm at ss_cold against the specification's 2 dBm, with 2.71 dBm at tt. The buffer
current falls from 11.4 mA at tt to 8.2 mA at ss_hot with the 1.08 V supply, and the switch gate
swing falls with it from 0.75 V to 0.52 V. This stays open for the corner work, and its attempts
will be recorded here.

## Bench: too few crossings

The first trim runs were 3.5 ns long with the frequency taken after 1.8 ns. That leaves 39 rising
crossings, one short of the 40 that the measurement rules ask for, so the tx bench refused to give
a figure. Trim runs are now 4 ns long.

## Bench: slow tuning-voltage search

The tuning curve of a MOS varactor bends hard, so plain regula falsi crept in from one side and
took 7 runs to settle VTUNE within 3 MHz. The search now uses the Illinois form of regula falsi,
starts from the mid-range point that the code search already measured, and stops within 10 MHz,
which the 200 MHz channel allows.
