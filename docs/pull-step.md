# Pull bench against its time step

The pull bench measures a frequency difference of a few MHz at 24 GHz, so the integration error
must not move it. pull runs with trap and a 0.2 ps maximum step. Here the same bench runs at
tt with 0.1 ps beside it, with the same trim (band code and VTUNE) for both, and the largest shift
into 2:1 must change by less than 1 MHz.

This record was made by `make pull-step` on revision 63b1703, which runs
`signoff sim benches/sweeps.toml pull pull_fine --corner tt --samples 0`.
Both runs held code 2 and VTUNE 0.6997 V; the 50 ohm carrier was
24.1536 GHz at 0.2 ps and 24.1549 GHz at 0.1 ps.

| Figure (MHz) | 0.2 ps | 0.1 ps | Change |
|---|---|---|---|
| shift_0_mhz | 0.037 | 0.037 | -0.001 |
| shift_45_mhz | 0.946 | 0.910 | -0.036 |
| shift_90_mhz | -0.035 | -0.080 | -0.046 |
| shift_135_mhz | -0.654 | -0.687 | -0.033 |
| shift_mhz | 0.946 | 0.910 | -0.036 |
| floor_mhz | 0.016 | 0.002 | -0.014 |
| shift_noln_mhz | 2.099 | 2.063 | -0.036 |

The largest shift changed by 0.036 MHz, under the 1 MHz allowed.
