.subckt hak24e VDD VDDPA VSS IREF VTUNE B2 B1 B0 EN_OSC EN_PA RFOUT
XCORE VDD VSS IREF EN_PA VBP TANKP TANKN BUFD SWG NEUT DRAIN hak24e_core
XLBUF VDD BUFD ind l=190p
XLN SWG NEUT ind l=0.45n
XLN2 SWG NEUT2 ind l=1n
CWBUFD BUFD VSS 8f
CWSWG SWG VSS 7f
CWSWG2 SWG VSS 1f
CWN NEUT VDD 4f
.ends hak24e
