* vco: cross-coupled NMOS LC oscillator core, varactor and 3-bit band bank

* The tank inductors (222 pH a side) sit outside in the top level. The tail current comes
* in at the centre tap CT, so the tank common mode is the pair's Vgs.
.subckt vco VDD VSS VTUNE B2 B1 B0 EN_OSC VBP TANKP TANKN CT

* cross-coupled pair
* 2 mA a side; the Q=10 tank is about 340 ohm a side, so start-up gain is large and the
* swing is set by the headroom at CT
XMP TANKP TANKN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMN TANKN TANKP VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12

* tail source and enable switch
* 20x the bias diode, 4 mA; wide for a low Vdsat at 1.08 V
XTAIL CT VBP TAILS VDD sg13_lv_pmos w=200u l=0.13u ng=40
* The switch is in series so the tail gate stays at its bias while disabled, so
* start-up is set by the tank and not by the mirror slewing the 0.8 pF tail gate.
XEN TAILS ENB VDD VDD sg13_lv_pmos w=200u l=0.13u ng=40
XINVP ENB EN_OSC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XINVN ENB EN_OSC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* second-harmonic trap on the tail node, 3 ohm at 48 GHz
XCTAIL CT VSS cap_cmim w=26u l=26u

* varactor pair, VTUNE at the virtual ground
* inversion mode: 46 fF at high Vgs, 12 fF below threshold
XVP VTUNE TANKP VTUNE VSS sg13_lv_nmos w=8u l=0.5u ng=8
XVN VTUNE TANKN VTUNE VSS sg13_lv_nmos w=8u l=0.5u ng=8

* band bank, binary: 7, 14 and 27 fF a side, a 1.6% step for each LSB
* Switch widths keep each branch Q near 12 at 24 GHz. The rhigh pull-ups hold an
* off switch drain at VDD so its junction never forward-biases on the swing.
XCP0 TANKP SP0 cap_cmim w=2.1u l=2.1u
XCN0 TANKN SN0 cap_cmim w=2.1u l=2.1u
XSP0 SP0 B0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XSN0 SN0 B0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XRP0 VDD SP0 VSS rhigh w=0.5u l=6.8u
XRN0 VDD SN0 VSS rhigh w=0.5u l=6.8u

XCP1 TANKP SP1 cap_cmim w=3.0u l=3.0u
XCN1 TANKN SN1 cap_cmim w=3.0u l=3.0u
XSP1 SP1 B1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XSN1 SN1 B1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XRP1 VDD SP1 VSS rhigh w=0.5u l=6.8u
XRN1 VDD SN1 VSS rhigh w=0.5u l=6.8u

XCP2 TANKP SP2 cap_cmim w=4.2u l=4.2u
XCN2 TANKN SN2 cap_cmim w=4.2u l=4.2u
XSP2 SP2 B2 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16
XSN2 SN2 B2 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16
XRP2 VDD SP2 VSS rhigh w=0.5u l=6.8u
XRN2 VDD SN2 VSS rhigh w=0.5u l=6.8u

* supply decoupling
XCDEC VDD VSS cap_cmim w=26u l=26u

* wire load estimate
CWP TANKP VSS 5f
CWN TANKN VSS 5f
CWT CT VSS 5f
.ends vco
