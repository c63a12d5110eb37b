# Pull bench against its time step

The pull bench measures a frequency difference of a few MHz at 24 GHz, so the integration error
must not move it. pull runs with trap and a 0.2 ps maximum step. Here the same bench runs at
tt with 0.1 ps beside it, with the same trim (band code and VTUNE) for both, and the largest shift
into 2:1 must change by less than 1 MHz.

This record was made by `make pull-step` on revision 449b9a2, which runs
`signoff sim benches/sweeps.toml pull pull_fine --corner tt --samples 0`, with the core extracted and the
oscillator, the match and the inductors schematic.
Both runs held code 2 and VTUNE 0.7011 V; the 50 ohm carrier was
24.1535 GHz at 0.2 ps and 24.1548 GHz at 0.1 ps.

| Figure (MHz) | 0.2 ps | 0.1 ps | Change |
|---|---|---|---|
| shift_0_mhz | 0.235 | 0.235 | -0.000 |
| shift_45_mhz | 0.349 | 0.308 | -0.040 |
| shift_90_mhz | -0.161 | -0.210 | -0.050 |
| shift_135_mhz | -0.202 | -0.236 | -0.034 |
| shift_mhz | 0.349 | 0.308 | -0.040 |
| floor_mhz | 0.016 | 0.003 | -0.013 |
| shift_noln_mhz | 1.873 | 1.839 | -0.034 |

The largest shift changed by 0.040 MHz, under the 1 MHz allowed.
