# Pull bench against its time step

The pull bench measures a frequency difference of a few MHz at 24 GHz, so the integration error
must not move it. pull runs with trap and a 0.2 ps maximum step. Here the same bench runs at
tt with 0.1 ps beside it, with the same trim (band code and VTUNE) for both, and the largest shift
into 2:1 must change by less than 1 MHz.

This record was made by `make pull-step` on revision b09ea13, which runs
`signoff sim benches/sweeps.toml pull pull_fine --corner tt --samples 0`.
Both runs held code 3 and VTUNE 0.6095 V; the 50 ohm carrier was
24.1554 GHz at 0.2 ps and 24.1570 GHz at 0.1 ps.

| Figure (MHz) | 0.2 ps | 0.1 ps | Change |
|---|---|---|---|
| shift_0_mhz | -2.094 | -2.111 | -0.017 |
| shift_45_mhz | 4.542 | 4.458 | -0.083 |
| shift_90_mhz | 3.335 | 3.253 | -0.082 |
| shift_135_mhz | -3.422 | -3.500 | -0.078 |
| shift_mhz | 4.542 | 4.458 | -0.083 |
| floor_mhz | 0.050 | 0.007 | -0.043 |
| shift_noln_mhz | 4.407 | 4.324 | -0.083 |

The largest shift changed by 0.083 MHz, under the 1 MHz allowed.
