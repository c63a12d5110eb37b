* stand-in extraction of cell
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0p ps=0 w=2u l=0.13u pre_layout=0
X2 A xs1_gate VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=4u w=2u l=0.13u pre_layout=0
X3 VSS xs1_gate A VSS sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2.4u w=2u l=0.13u pre_layout=0
X4 B xs2_gate VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.6p ps=4u w=2u l=0.13u pre_layout=0
X5 B xs2_gate VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X6 G xs1_gate VSS rppd l=0.5u w=1u b=0
X7 G xs2_gate VSS rppd l=0.5u w=1u b=0
.ends
