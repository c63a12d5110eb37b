# Bias headroom

Every MOS of the bias and buffer subcircuits, and the oscillator's tail, should keep its drain-source voltage at least
50 mV above its saturation voltage at the operating point, so that the mirror
ratios and the buffer current hold at the low supply. The table below comes from one operating point
of the whole circuit (band code 3, VTUNE 0.6 V, both enables high) at each CI corner. Voltages are
the model's own, with the polarity and the source and drain taken as the device sees them, so a
PMOS reads positive as well.

This record was made by `make headroom` on revision b4e962d, from the schematic. Each
operating point converged. A run where ngspice falls back to a transient operating point fails
and leaves no record.

A device is flagged when it conducts and its margin is under 50 mV. An enable switch (gate at a
rail, |Vgs| at least 90% of VDD) is meant to sit in triode and is listed as a switch, so
its flag needs no action. Devices that are off, whose drain and source are one net (dummies), or
that conduct but carry no current (the pass switch on VBN) have no saturation to keep and are
never flagged.

| Corner | Flagged mirror and buffer devices | Enable switches in triode |
|---|---|---|
| tt | xdut.xvco.xtail | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xpse, xdut.xcore.xbias.xpcs |
| ss_hot | xdut.xvco.xtail, xdut.xcore.xbias.xpsw | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xpse, xdut.xcore.xbias.xpcs |
| ss_cold | xdut.xvco.xtail | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xpse, xdut.xcore.xbias.xpcs |
| ff_cold | none | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xpse, xdut.xcore.xbias.xpcs |

## tt (VDD 1.2 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xvco.xtail | vco | saturation | 0.660 | 0.253 | 0.241 | 12 | under 50 mV |
| xdut.xcore.xbias.xdref | bias | saturation | 0.730 | 0.730 | 0.256 | 474 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.730 | 0.538 | 0.255 | 283 |  |
| xdut.xcore.xbias.xpa | bias | saturation | 0.606 | 0.606 | 0.213 | 393 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.198 | 0.054 | 0.603 | -549 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.002 | 1.198 | 0.124 | 1074 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.200 | 0.000 | 0.504 | -504 | under 50 mV |
| xdut.xcore.xbias.xprf | bias | pass | 0.730 | 0.000 | 0.240 | -240 |  |
| xdut.xcore.xbias.xpse | bias | switch | 1.198 | 0.049 | 0.603 | -553 | under 50 mV |
| xdut.xcore.xbias.xpsw | bias | saturation | 0.611 | 0.390 | 0.211 | 179 |  |
| xdut.xcore.xbias.xdsw | bias | saturation | 0.759 | 0.759 | 0.271 | 488 |  |
| xdut.xcore.xbias.xnoff | bias | off | 0.000 | 0.759 | 0.125 | 634 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.198 | 0.010 | 0.603 | -592 | under 50 mV |
| xdut.xcore.xbias.xnc | bias | saturation | 0.730 | 1.159 | 0.254 | 905 |  |
| xdut.xcore.xbuf.xm1 | buffer | saturation | 0.730 | 0.471 | 0.257 | 214 |  |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.688 | 0.709 | 0.212 | 497 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.730 | 0.000 | 0.256 | -256 |  |

## ss_hot (VDD 1.08 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xvco.xtail | vco | triode | 0.704 | 0.134 | 0.269 | -135 | under 50 mV |
| xdut.xcore.xbias.xdref | bias | saturation | 0.764 | 0.764 | 0.270 | 493 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.764 | 0.374 | 0.269 | 104 |  |
| xdut.xcore.xbias.xpa | bias | saturation | 0.631 | 0.631 | 0.233 | 399 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.078 | 0.073 | 0.505 | -432 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.002 | 1.078 | 0.143 | 935 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.080 | 0.000 | 0.416 | -416 | under 50 mV |
| xdut.xcore.xbias.xprf | bias | pass | 0.764 | 0.000 | 0.277 | -277 |  |
| xdut.xcore.xbias.xpse | bias | switch | 1.078 | 0.062 | 0.505 | -443 | under 50 mV |
| xdut.xcore.xbias.xpsw | bias | saturation | 0.643 | 0.247 | 0.232 | 15 | under 50 mV |
| xdut.xcore.xbias.xdsw | bias | saturation | 0.769 | 0.769 | 0.272 | 498 |  |
| xdut.xcore.xbias.xnoff | bias | off | 0.000 | 0.769 | 0.140 | 629 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.078 | 0.014 | 0.508 | -494 | under 50 mV |
| xdut.xcore.xbias.xnc | bias | saturation | 0.764 | 1.035 | 0.266 | 769 |  |
| xdut.xcore.xbuf.xm1 | buffer | saturation | 0.764 | 0.347 | 0.271 | 75 |  |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.689 | 0.715 | 0.220 | 495 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.764 | 0.000 | 0.271 | -271 |  |

## ss_cold (VDD 1.08 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xvco.xtail | vco | triode | 0.747 | 0.132 | 0.206 | -74 | under 50 mV |
| xdut.xcore.xbias.xdref | bias | saturation | 0.807 | 0.807 | 0.238 | 570 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.807 | 0.332 | 0.236 | 95 |  |
| xdut.xcore.xbias.xpa | bias | saturation | 0.685 | 0.685 | 0.175 | 510 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.078 | 0.062 | 0.432 | -370 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.002 | 1.078 | 0.095 | 984 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.080 | 0.000 | 0.374 | -374 | under 50 mV |
| xdut.xcore.xbias.xprf | bias | pass | 0.807 | 0.000 | 0.219 | -219 |  |
| xdut.xcore.xbias.xpse | bias | switch | 1.078 | 0.049 | 0.432 | -383 | under 50 mV |
| xdut.xcore.xbias.xpsw | bias | saturation | 0.698 | 0.228 | 0.174 | 54 |  |
| xdut.xcore.xbias.xdsw | bias | saturation | 0.802 | 0.802 | 0.232 | 570 |  |
| xdut.xcore.xbias.xnoff | bias | off | 0.000 | 0.802 | 0.092 | 710 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.078 | 0.011 | 0.431 | -420 | under 50 mV |
| xdut.xcore.xbias.xnc | bias | saturation | 0.807 | 1.038 | 0.231 | 807 |  |
| xdut.xcore.xbuf.xm1 | buffer | saturation | 0.807 | 0.299 | 0.238 | 60 |  |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.740 | 0.763 | 0.188 | 576 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.807 | 0.000 | 0.238 | -238 |  |

## ff_cold (VDD 1.32 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xvco.xtail | vco | saturation | 0.613 | 0.400 | 0.216 | 185 |  |
| xdut.xcore.xbias.xdref | bias | saturation | 0.699 | 0.699 | 0.248 | 452 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.699 | 0.705 | 0.247 | 458 |  |
| xdut.xcore.xbias.xpa | bias | saturation | 0.574 | 0.574 | 0.193 | 381 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.318 | 0.038 | 0.705 | -666 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.002 | 1.318 | 0.108 | 1210 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.320 | 0.000 | 0.623 | -623 | under 50 mV |
| xdut.xcore.xbias.xprf | bias | pass | 0.699 | 0.000 | 0.210 | -210 |  |
| xdut.xcore.xbias.xpse | bias | switch | 1.318 | 0.038 | 0.705 | -667 | under 50 mV |
| xdut.xcore.xbias.xpsw | bias | saturation | 0.575 | 0.534 | 0.193 | 341 |  |
| xdut.xcore.xbias.xdsw | bias | saturation | 0.746 | 0.746 | 0.276 | 470 |  |
| xdut.xcore.xbias.xnoff | bias | off | 0.000 | 0.746 | 0.106 | 641 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.318 | 0.007 | 0.704 | -697 | under 50 mV |
| xdut.xcore.xbias.xnc | bias | saturation | 0.699 | 1.282 | 0.248 | 1034 |  |
| xdut.xcore.xbuf.xm1 | buffer | saturation | 0.699 | 0.598 | 0.249 | 350 |  |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.683 | 0.700 | 0.208 | 493 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.699 | 0.000 | 0.248 | -248 |  |
