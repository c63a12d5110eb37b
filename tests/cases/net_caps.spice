* stand-in extraction: A sees 1 fF to B, 2 fF to VSS and 0.25 fF to C; B sees 0.5 fF to VSS
.subckt cell A B C VSS
X0 A B cap_cmim l=5u w=5u
Cw0 A B 1e-15
Cw1 A VSS 1.5f
Cw2 VSS A 0.5e-15
Cw3 B VSS 0.5f
Cw4 C A 2.5e-16
Cw5 A A 9e-15
.ends
