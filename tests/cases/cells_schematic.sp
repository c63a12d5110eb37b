* stand-in cells with a hierarchical core, as the schematic hands them over
.subckt vco VDD VSS VTUNE B2 B1 B0 EN_OSC VBP TANKP TANKN CT
XMP TANKP TANKN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XSP0 SP0 B0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XTAIL CT VBP VDD VDD sg13_lv_pmos w=165u l=0.13u ng=33
XCP0 TANKP SP0 cap_cmim w=2.1u l=2.1u
CWT CT VSS 5f
.ends vco

.subckt bias VDD VSS IREF EN_PA VBP VBN VCAS VSW
XPB VBN VBP SB VDD sg13_lv_pmos w=10u l=0.13u ng=2
XDB VBN VBN VSS VSS
+ sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias

.subckt buffer VDD VSS TANKP TANKN VBN VCAS BUFD SWG
XCIN TANKP ING cap_cmim w=10u l=10u
XRIN VBN ING VSS rppd w=0.5u l=9.5u
XM2 BUFD VCAS MID VSS sg13_lv_nmos w=160u l=0.13u ng=40
.ends buffer

.subckt pa_switch VSS VSW SWG DRAIN NEUT
XSW DRAIN GATE VSS VSS sg13_lv_nmos w=200u l=0.13u ng=40
XRGS SWG GATE VSS rppd w=80u l=0.2u
XCN NEUT DRAIN cap_cmim w=26u l=26u
.ends pa_switch

.subckt hak24e_core VDD VSS IREF EN_PA VBP TANKP TANKN BUFD SWG NEUT DRAIN
XBIAS VDD VSS IREF EN_PA VBP VBN VCAS VSW bias
XBUF VDD VSS TANKP TANKN VBN VCAS BUFD SWG buffer
XSW VSS VSW SWG DRAIN NEUT pa_switch
.ends hak24e_core

.subckt ind a b l=100p
L1 a mid {l}
R1 mid b {2*3.14159265*24.15e9*l/10}
.ends ind

.subckt match VDDPA VSS DRAIN RFOUT
XLDC VDDPA DRAIN ind l=97p
XCP RFOUT VSS cap_cmim w=10.3u l=10.3u
.ends match
