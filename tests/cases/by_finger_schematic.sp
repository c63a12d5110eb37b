* stand-in schematic: one device at the top, two switches below
.subckt cell A B G VSS
XM0 A G B VSS sg13_lv_nmos w=4u l=0.13u ng=2
XS1 A G VSS switch
XS2 B G VSS switch
.ends

.subckt switch D IN VSS
XRG IN GATE VSS rppd w=1u l=0.5u
XSW D GATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends
