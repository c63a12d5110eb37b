# Bias headroom

Every MOS of the bias and buffer subcircuits should keep its drain-source voltage at least
50 mV above its saturation voltage at the operating point, so that the mirror
ratios and the buffer current hold at the low supply. The table below comes from one operating point
of the whole circuit (band code 3, VTUNE 0.6 V, both enables high) at each CI corner. Voltages are
the model's own, with the polarity and the source and drain taken as the device sees them, so a
PMOS reads positive as well.

This record was made by `make headroom` on revision b09ea13, from the schematic. Each
operating point converged. A run where ngspice falls back to a transient operating point fails
and leaves no record.

A device is flagged when it conducts and its margin is under 50 mV. An enable switch (gate at a
rail, |Vgs| at least 90% of VDD) is meant to sit in triode and is listed as a switch, so
its flag needs no action. Devices that are off, or whose drain and source are one net (dummies),
have no saturation to keep and are never flagged.

| Corner | Flagged mirror and buffer devices | Enable switches in triode |
|---|---|---|
| tt | xdut.xcore.xbias.xpb | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xi2p, xdut.xcore.xbias.xpbs, xdut.xcore.xbias.xpcs |
| ss_hot | xdut.xcore.xbias.xna, xdut.xcore.xbias.xpb, xdut.xcore.xbuf.xm1 | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xi2p, xdut.xcore.xbias.xpbs, xdut.xcore.xbias.xpcs |
| ss_cold | xdut.xcore.xbias.xpb, xdut.xcore.xbuf.xm1 | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xi2p, xdut.xcore.xbias.xpbs, xdut.xcore.xbias.xpcs |
| ff_cold | none | xdut.xcore.xbias.xpas, xdut.xcore.xbias.xi1n, xdut.xcore.xbias.xi2p, xdut.xcore.xbias.xpbs, xdut.xcore.xbias.xpcs |

## tt (VDD 1.2 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xcore.xbias.xdref | bias | saturation | 0.564 | 0.564 | 0.252 | 312 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.564 | 0.506 | 0.252 | 255 |  |
| xdut.xcore.xbias.xpa | bias | saturation | 0.652 | 0.652 | 0.241 | 411 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.198 | 0.041 | 0.603 | -562 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.002 | 1.198 | 0.124 | 1074 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.200 | 0.000 | 0.504 | -504 | under 50 mV |
| xdut.xcore.xbias.xi2p | bias | switch | 1.198 | 0.000 | 0.603 | -603 | under 50 mV |
| xdut.xcore.xbias.xi2n | bias | off | 0.000 | 1.198 | 0.125 | 1074 |  |
| xdut.xcore.xbias.xpb | bias | saturation | 0.659 | 0.254 | 0.238 | 17 | under 50 mV |
| xdut.xcore.xbias.xpbs | bias | switch | 1.198 | 0.033 | 0.603 | -570 | under 50 mV |
| xdut.xcore.xbias.xdb | bias | saturation | 0.911 | 0.911 | 0.355 | 555 |  |
| xdut.xcore.xbias.xdboff | bias | off | 0.000 | 0.911 | 0.125 | 786 |  |
| xdut.xcore.xbias.xpc | bias | saturation | 0.654 | 0.515 | 0.240 | 275 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.198 | 0.038 | 0.603 | -565 | under 50 mV |
| xdut.xcore.xbias.xdc | bias | saturation | 0.645 | 0.645 | 0.209 | 437 |  |
| xdut.xcore.xbias.xdcoff | bias | off | 0.000 | 0.645 | 0.125 | 521 |  |
| xdut.xcore.xbuf.xm1 | buffer | saturation | 0.911 | 0.418 | 0.358 | 60 |  |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.780 | 0.746 | 0.269 | 476 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.911 | 0.000 | 0.357 | -357 |  |

## ss_hot (VDD 1.08 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xcore.xbias.xdref | bias | saturation | 0.621 | 0.621 | 0.306 | 315 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.621 | 0.341 | 0.306 | 35 | under 50 mV |
| xdut.xcore.xbias.xpa | bias | saturation | 0.682 | 0.682 | 0.263 | 419 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.079 | 0.056 | 0.505 | -449 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.001 | 1.079 | 0.143 | 935 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.080 | 0.000 | 0.416 | -416 | under 50 mV |
| xdut.xcore.xbias.xi2p | bias | switch | 1.079 | 0.000 | 0.508 | -508 | under 50 mV |
| xdut.xcore.xbias.xi2n | bias | off | 0.000 | 1.079 | 0.140 | 938 |  |
| xdut.xcore.xbias.xpb | bias | triode | 0.701 | 0.135 | 0.264 | -130 | under 50 mV |
| xdut.xcore.xbias.xpbs | bias | switch | 1.079 | 0.036 | 0.505 | -468 | under 50 mV |
| xdut.xcore.xbias.xdb | bias | saturation | 0.908 | 0.908 | 0.339 | 569 |  |
| xdut.xcore.xbias.xdboff | bias | off | 0.000 | 0.908 | 0.140 | 767 |  |
| xdut.xcore.xbias.xpc | bias | saturation | 0.689 | 0.377 | 0.261 | 116 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.079 | 0.049 | 0.507 | -458 | under 50 mV |
| xdut.xcore.xbias.xdc | bias | saturation | 0.653 | 0.653 | 0.215 | 438 |  |
| xdut.xcore.xbias.xdcoff | bias | off | 0.000 | 0.653 | 0.140 | 513 |  |
| xdut.xcore.xbuf.xm1 | buffer | triode | 0.908 | 0.326 | 0.341 | -15 | under 50 mV |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.753 | 0.728 | 0.256 | 472 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.908 | 0.000 | 0.340 | -340 |  |

## ss_cold (VDD 1.08 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xcore.xbias.xdref | bias | saturation | 0.618 | 0.618 | 0.212 | 406 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.618 | 0.305 | 0.212 | 93 |  |
| xdut.xcore.xbias.xpa | bias | saturation | 0.727 | 0.727 | 0.203 | 524 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.079 | 0.047 | 0.432 | -385 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.001 | 1.079 | 0.095 | 984 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.080 | 0.000 | 0.374 | -374 | under 50 mV |
| xdut.xcore.xbias.xi2p | bias | switch | 1.079 | 0.000 | 0.432 | -432 | under 50 mV |
| xdut.xcore.xbias.xi2n | bias | off | 0.000 | 1.079 | 0.091 | 987 |  |
| xdut.xcore.xbias.xpb | bias | triode | 0.744 | 0.130 | 0.202 | -71 | under 50 mV |
| xdut.xcore.xbias.xpbs | bias | switch | 1.079 | 0.030 | 0.432 | -402 | under 50 mV |
| xdut.xcore.xbias.xdb | bias | saturation | 0.919 | 0.919 | 0.296 | 622 |  |
| xdut.xcore.xbias.xdboff | bias | off | 0.000 | 0.919 | 0.092 | 827 |  |
| xdut.xcore.xbias.xpc | bias | saturation | 0.735 | 0.335 | 0.199 | 136 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.079 | 0.039 | 0.432 | -393 | under 50 mV |
| xdut.xcore.xbias.xdc | bias | saturation | 0.705 | 0.705 | 0.177 | 528 |  |
| xdut.xcore.xbias.xdcoff | bias | off | 0.000 | 0.705 | 0.091 | 613 |  |
| xdut.xcore.xbuf.xm1 | buffer | triode | 0.919 | 0.289 | 0.299 | -11 | under 50 mV |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.790 | 0.767 | 0.221 | 546 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.919 | 0.000 | 0.299 | -299 |  |

## ff_cold (VDD 1.32 V)

| Device | Block | State | Vgs (V) | Vds (V) | Vdsat (V) | Margin (mV) | Flag |
|---|---|---|---|---|---|---|---|
| xdut.xcore.xbias.xdref | bias | saturation | 0.514 | 0.514 | 0.212 | 303 |  |
| xdut.xcore.xbias.xna | bias | saturation | 0.514 | 0.674 | 0.212 | 462 |  |
| xdut.xcore.xbias.xpa | bias | saturation | 0.615 | 0.615 | 0.219 | 396 |  |
| xdut.xcore.xbias.xpas | bias | switch | 1.318 | 0.029 | 0.705 | -676 | under 50 mV |
| xdut.xcore.xbias.xi1p | bias | off | -0.002 | 1.318 | 0.108 | 1210 |  |
| xdut.xcore.xbias.xi1n | bias | switch | 1.320 | 0.000 | 0.623 | -623 | under 50 mV |
| xdut.xcore.xbias.xi2p | bias | switch | 1.318 | 0.000 | 0.704 | -704 | under 50 mV |
| xdut.xcore.xbias.xi2n | bias | off | 0.000 | 1.318 | 0.105 | 1213 |  |
| xdut.xcore.xbias.xpb | bias | saturation | 0.618 | 0.396 | 0.217 | 179 |  |
| xdut.xcore.xbias.xpbs | bias | switch | 1.318 | 0.026 | 0.705 | -679 | under 50 mV |
| xdut.xcore.xbias.xdb | bias | saturation | 0.897 | 0.897 | 0.371 | 525 |  |
| xdut.xcore.xbias.xdboff | bias | off | 0.000 | 0.897 | 0.106 | 791 |  |
| xdut.xcore.xbias.xpc | bias | saturation | 0.615 | 0.655 | 0.220 | 435 |  |
| xdut.xcore.xbias.xpcs | bias | switch | 1.318 | 0.029 | 0.704 | -676 | under 50 mV |
| xdut.xcore.xbias.xdc | bias | saturation | 0.634 | 0.634 | 0.207 | 427 |  |
| xdut.xcore.xbias.xdcoff | bias | off | 0.000 | 0.634 | 0.105 | 529 |  |
| xdut.xcore.xbuf.xm1 | buffer | saturation | 0.897 | 0.527 | 0.374 | 153 |  |
| xdut.xcore.xbuf.xm2 | buffer | saturation | 0.791 | 0.749 | 0.283 | 466 |  |
| xdut.xcore.xbuf.xm1d | buffer | tied | 0.897 | 0.000 | 0.373 | -373 |  |
