* hak24e: 24 GHz transmit source, top level with the lumped inductors

* Decks include the blocks themselves. This file holds the top level alone, so a bench can
* put an extracted core in place of the schematic one.
.subckt hak24e VDD VDDPA VSS IREF VTUNE B2 B1 B0 EN_OSC EN_PA RFOUT
XVCO VDD VSS VTUNE B2 B1 B0 EN_OSC VBP TANKP TANKN CT vco
XLTP CT TANKP ind l=179p
XLTN CT TANKN ind l=179p

XCORE VDD VSS IREF EN_PA VBP TANKP TANKN BUFD SWG NEUT DRAIN hak24e_core
XLBUF VDD BUFD ind l=85p
XLN SWG NEUT ind l=340p

XMATCH VDDPA VSS DRAIN RFOUT match
.ends hak24e
