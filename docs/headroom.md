# Bias headroom

Every MOS of the bias and buffer subcircuits should keep its drain-source voltage at least
50 mV above its saturation voltage at the operating point, so that the mirror
ratios and the buffer current hold at the low supply. The table below comes from one operating point
of the whole circuit (band code 3, VTUNE 0.6 V, both enables high) at each CI corner. Voltages are
the model's own, with the polarity and the source and drain taken as the device sees them, so a
PMOS reads positive as well.

This record was made by `make headroom` on revision e4dccbb, from the schematic. Each
operating point converged. A run where ngspice falls back to a transient operating point fails
and leaves no record.

A device is flagged when it conducts and its margin is under 50 mV. An enable switch (gate at a
rail, |Vgs| at least 90% of VDD) is meant to sit in triode and is listed as a switch, so
its flag needs no action. Devices that are off, or whose drain and source are one net (dummies),
have no saturation to keep and are never flagged.

| Corner | Flagged mirror and buffer devices | Enable switches in triode |
|---|---|---|
| tt | xdut.xcore.xbias.xpen | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xpcs |
| ss_hot | xdut.xcore.xbias.xna, xdut.xcore.xbias.xpen | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xpcs |
| ss_cold | xdut.xcore.xbias.xna, xdut.xcore.xbias.xpen, xdut.xcore.xbuf.xm1 | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xpcs |
| ff_cold | xdut.xcore.xbias.xpen | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xpcs |

## tt (VDD 1.2 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xcore.xbias.xdref | bias | saturation | 0.730 | 0.730 | 0.256 | 474 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.730 | 0.448 | 0.256 | 192 |  |
| xdut.xcore.xbias.xpa | bias | saturation | 0.694 | 0.694 | 0.267 | 427 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.198 | 0.056 | 0.603 | -547 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.002 | 1.198 | 0.124 | 1074 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.200 | 0.000 | 0.504 | -504 | under 50 mV |
| xdut.xcore.xbias.xpen | bias | triode | 0.730 | 0.000 | 0.240 | -240 | under 50 mV |
| xdut.xcore.xbias.xnoff | bias | off | 0.000 | 0.730 | 0.125 | 605 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.198 | 0.031 | 0.603 | -572 | under 50 mV |
| xdut.xcore.xbias.xnc | bias | saturation | 0.730 | 1.138 | 0.254 | 885 |  |
| xdut.xcore.xbuf.xm1 | buffer | saturation | 0.730 | 0.454 | 0.257 | 197 |  |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.685 | 0.726 | 0.211 | 515 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.730 | 0.000 | 0.256 | -256 |  |

## ss_hot (VDD 1.08 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xcore.xbias.xdref | bias | saturation | 0.764 | 0.764 | 0.270 | 493 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.764 | 0.282 | 0.270 | 13 | under 50 mV |
| xdut.xcore.xbias.xpa | bias | saturation | 0.722 | 0.722 | 0.286 | 437 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.078 | 0.074 | 0.505 | -431 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.002 | 1.078 | 0.143 | 935 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.080 | 0.000 | 0.416 | -416 | under 50 mV |
| xdut.xcore.xbias.xpen | bias | triode | 0.764 | 0.000 | 0.277 | -277 | under 50 mV |
| xdut.xcore.xbias.xnoff | bias | off | 0.000 | 0.764 | 0.140 | 623 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.078 | 0.041 | 0.508 | -467 | under 50 mV |
| xdut.xcore.xbias.xnc | bias | saturation | 0.764 | 1.008 | 0.266 | 741 |  |
| xdut.xcore.xbuf.xm1 | buffer | saturation | 0.764 | 0.324 | 0.271 | 53 |  |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.683 | 0.737 | 0.219 | 519 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.764 | 0.000 | 0.271 | -271 |  |

## ss_cold (VDD 1.08 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xcore.xbias.xdref | bias | saturation | 0.807 | 0.807 | 0.238 | 570 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.807 | 0.254 | 0.237 | 17 | under 50 mV |
| xdut.xcore.xbias.xpa | bias | saturation | 0.761 | 0.761 | 0.224 | 537 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.078 | 0.063 | 0.432 | -369 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.002 | 1.078 | 0.095 | 984 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.080 | 0.000 | 0.374 | -374 | under 50 mV |
| xdut.xcore.xbias.xpen | bias | triode | 0.807 | 0.000 | 0.219 | -219 | under 50 mV |
| xdut.xcore.xbias.xnoff | bias | off | 0.000 | 0.807 | 0.092 | 716 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.078 | 0.035 | 0.431 | -397 | under 50 mV |
| xdut.xcore.xbias.xnc | bias | saturation | 0.807 | 1.015 | 0.231 | 784 |  |
| xdut.xcore.xbuf.xm1 | buffer | saturation | 0.807 | 0.279 | 0.238 | 41 | under 50 mV |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.736 | 0.783 | 0.186 | 596 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.807 | 0.000 | 0.238 | -238 |  |

## ff_cold (VDD 1.32 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xcore.xbias.xdref | bias | saturation | 0.699 | 0.699 | 0.248 | 452 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.699 | 0.621 | 0.248 | 373 |  |
| xdut.xcore.xbias.xpa | bias | saturation | 0.657 | 0.657 | 0.246 | 411 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.318 | 0.040 | 0.705 | -665 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.002 | 1.318 | 0.108 | 1210 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.320 | 0.000 | 0.623 | -623 | under 50 mV |
| xdut.xcore.xbias.xpen | bias | triode | 0.699 | 0.000 | 0.210 | -210 | under 50 mV |
| xdut.xcore.xbias.xnoff | bias | off | 0.000 | 0.699 | 0.106 | 594 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.318 | 0.022 | 0.704 | -682 | under 50 mV |
| xdut.xcore.xbias.xnc | bias | saturation | 0.699 | 1.267 | 0.248 | 1019 |  |
| xdut.xcore.xbuf.xm1 | buffer | saturation | 0.699 | 0.586 | 0.249 | 337 |  |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.681 | 0.713 | 0.207 | 506 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.699 | 0.000 | 0.248 | -248 |  |
