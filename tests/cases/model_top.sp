* model_top: a top level in the form of hak24e, for the model bench's circuit variants
.subckt vco VDD VSS VTUNE B2 B1 B0 EN_OSC VBP TANKP TANKN CT
.ends vco
.subckt core VDD VSS IREF EN_PA VBP TANKP TANKN BUFD SWG NEUT DRAIN
.ends core
.subckt match VDDPA VSS DRAIN RFOUT
.ends match
.subckt ind a b l=100p
.ends ind

.subckt hak24e VDD VDDPA VSS IREF VTUNE B2 B1 B0 EN_OSC EN_PA RFOUT
XVCO VDD VSS VTUNE B2 B1 B0 EN_OSC VBP TANKP TANKN CT vco
XLTP CT TANKP ind l=192p
XLTN CT TANKN ind l=192p
XCORE VDD VSS IREF EN_PA VBP TANKP TANKN BUFD SWG NEUT DRAIN core
XLBUF VDD BUFD ind l=85p
XLN SWG NEUT ind l=340p
XMATCH VDDPA VSS DRAIN RFOUT match
CWTP TANKP VSS 10f
CWCT CT VSS 7.5f
CWDRAIN DRAIN VSS 6f
.ends hak24e
