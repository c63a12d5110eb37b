* stand-in merged extraction: the six devices of the comparison among others on the same nets
.subckt vco VDD VSS VTUNE B2 B1 B0 EN_OSC VBP TANKP TANKN CT
X0 VSS varn VSS VSS sg13_lv_nmos w=16u l=0.26u ng=16 pre_layout=0
X6 src TANKN TANKP VSS sg13_lv_nmos w=14u l=0.13u ng=7 pre_layout=0
X11 VSS en src VSS sg13_lv_nmos w=100u l=0.13u ng=20 pre_layout=0
X19 VDD VBP CT VDD sg13_lv_pmos w=285u l=0.13u ng=57 pre_layout=0
X30 TANKN TANKP src VSS sg13_lv_nmos w=14u l=0.13u
+ ng=7 pre_layout=0
C0 TANKP VSS 12f
.ends vco

.subckt hak24e_core VDD VSS IREF EN_PA VBP TANKP TANKN BUFD SWG NEUT DRAIN
X0 VSS xbuf_ing xbuf_mid VSS sg13_lv_nmos w=240u l=0.13u ng=120 pre_layout=0
X1 BUFD vcas xbuf_mid VSS sg13_lv_nmos w=399.6u l=0.13u ng=120 pre_layout=0
X3 VSS xbuf_ingd VSS VSS sg13_lv_nmos w=240u l=0.13u ng=120 pre_layout=0
X14 DRAIN xsw_gate VSS VSS sg13_lv_nmos w=400u l=0.13u ng=80 pre_layout=0
X206 vcas IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 pre_layout=0
X211 vcas xbias_enb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=0
X300 xbuf_mid xbuf_ing VSS VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0
X400 SWG xsw_gate VSS rppd w=262u l=0.5u
C1 xsw_gate VSS 3.1f
.ends hak24e_core

.subckt ind a b l=100p
L1 a mid {l}
R1 mid b 1
.ends ind

.subckt match VDDPA VSS DRAIN RFOUT
XLDC VDDPA DRAIN ind l=97p
.ends match
