* stand-in cells with a flat extracted core: the schematic's ports and net names, x1/n as x1_n
.subckt vco VDD VSS VTUNE B2 B1 B0 EN_OSC VBP TANKP TANKN CT
XMP TANKP TANKN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XSP0 SP0 B0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
.ends vco

.subckt hak24e_core VDD VSS IREF EN_PA VBP TANKP TANKN BUFD SWG NEUT DRAIN
X0 xbias_vbn xbias_vbn VSS VSS sg13_lv_nmos ad=0.2p as=0.2p pd=2.4u ps=2.4u w=1u l=0.13u
X1 xbias_vbn VBP xbias_sb VDD sg13_lv_pmos w=10u l=0.13u ng=2
X2 BUFD xbias_vcas xbuf_mid VSS sg13_lv_nmos w=160u l=0.13u ng=40
X3 DRAIN xsw_gate VSS VSS sg13_lv_nmos w=200u
+ l=0.13u ng=40
X4 SWG xsw_gate VSS rppd w=80u l=0.2u
X5 NEUT DRAIN cap_cmim w=26u l=26u
C0 DRAIN VSS 12.5f
C1 xsw_gate VSS 3.1f
.ends hak24e_core

.subckt ind a b l=100p
L1 a mid {l}
R1 mid b 1
.ends ind

.subckt match VDDPA VSS DRAIN RFOUT
XLDC VDDPA DRAIN ind l=97p
.ends match
