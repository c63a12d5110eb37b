* stand-in top level: the real one's ports, a core, L_n on the core's NEUT and one more inductor
.subckt hak24e VDD VDDPA VSS IREF VTUNE B2 B1 B0 EN_OSC EN_PA RFOUT
XVCO VDD VSS VTUNE B2 B1 B0 EN_OSC VBP TANKP TANKN CT vco
XLTP CT TANKP ind l=222p
XCORE VDD VSS IREF EN_PA VBP TANKP TANKN BUFD SWG NEUT DRAIN hak24e_core
XLN SWG NEUT ind l=390p
XMATCH VDDPA VSS DRAIN RFOUT match
.ends hak24e
