* vco: cross-coupled NMOS LC oscillator core, varactor and 3-bit band bank

* The tank inductors (179 pH a side) sit outside in the top level. The tail current comes
* in at the centre tap CT, so the tank common mode is the pair's Vgs, about 0.8 V. No tank
* capacitor is biased from VDD: the varactor takes VTUNE and the off band bits take CT.
* Wire loads come from the extracted layout (layout/vco.py), so none are estimated here.
.subckt vco VDD VSS VTUNE B2 B1 B0 EN_OSC VBP TANKP TANKN CT

* cross-coupled pair
* Each um of pair adds about 3 fF a side, and the pair is the largest load on the tank after
* the buffer, so it is kept narrow. At 12 um the loop gain runs short at ss_hot with VDD 5%
* low, where the tail is left about 0.2 V of headroom.
XMP TANKP TANKN SRC VSS sg13_lv_nmos w=14u l=0.13u ng=7
XMN TANKN TANKP SRC VSS sg13_lv_nmos w=14u l=0.13u ng=7

* tail source
* Wide and at low density, so its vdsat stays low. At 1.08 V the pair's Vgs still leaves it
* under 0.2 V, so it runs in triode at the slow corners and sets the tank swing there.
XTAIL CT VBPF VDD VDD sg13_lv_pmos w=285u l=0.13u ng=57

* tail gate filter: 5 kohm into about 10 pF, a corner near 3 MHz
* VBP carries about 20 nV/rtHz at 10 MHz from leg A and the supply feed-forward leg, and the
* carrier moves about 1.1 GHz/V with the tail gate. About 6 nV/rtHz is left on VBPF, most of it
* from VBP and the rest the resistor's own 9 nV/rtHz. With only the tail's 0.5 pF the same
* corner would need 60 kohm, whose noise alone would exceed that, so the capacitance is large.
* XCTG is a PMOS in inversion to VDD, ten times as dense as a MIM, and VBPF follows VDD above
* the corner as the tail's source does. Ten fingers of 4 um span the drawn block's width.
XRTG VBP VBPF VSS rppd w=0.5u l=9.5u
XCTG VDD VBPF VDD VDD sg13_lv_pmos w=225u l=4u ng=10

* second-harmonic trap on the tail node, 3 ohm at 48 GHz
XCTAIL CT VSS cap_cmim w=26u l=26u

* enable switch in the pair's common source
* Here it costs 25 mV of the tail's headroom instead of 40 mV at the top. While disabled the
* tail holds the tank at VDD, so the enable edge only discharges the tank to its working
* common mode and the pair has gain from the start.
XEN SRC EN VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20
* enable buffer, closes the switch in about 0.2 ns against a start-up of 1 ns
XI1P ENB EN_OSC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XI1N ENB EN_OSC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XI2P EN ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XI2N EN ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* varactor, AC-coupled and referred to VSS
* The gates take VTUNE through 5 kohm and the tank through 97 fF, so the C-V curve is
* set by VTUNE alone. The NMOS inverts near 0.4 V and the PMOS (well at VSS) accumulates
* near 0.85 V, so Kv stays within a factor of about three over 0 to 1.2 V. Frequency falls
* as VTUNE rises. The NMOS body is the substrate, so only a smaller gate swing protects its
* oxide at VTUNE 1.2 V: the varactor is twice as wide as the coupling cap alone would ask,
* which cuts the gate swing to about 0.58 of the tank's and widens each code's range.
XCVP TANKP VARP cap_cmim w=8u l=8u
XCVN TANKN VARN cap_cmim w=8u l=8u
* 5 kohm costs about 2.5% of tank Q. Its noise reaches the varactor like 2.5 kohm more in
* series with the VTUNE source, and pn counts it as a part of its own.
XRVP VTUNE VARP VSS rppd w=0.5u l=9.5u
XRVN VTUNE VARN VSS rppd w=0.5u l=9.5u
* about 4% of tuning for each band code
XVNP VSS VARP VSS VSS sg13_lv_nmos w=16u l=0.26u ng=16
XVNN VSS VARN VSS VSS sg13_lv_nmos w=16u l=0.26u ng=16
XVPP VSS VARP VSS VSS sg13_lv_pmos w=10u l=0.26u ng=10
XVPN VSS VARN VSS VSS sg13_lv_pmos w=10u l=0.26u ng=10

* band bank, binary: 11, 21 and 40 fF a side, a 1.6% step for each LSB
* Each bit is a differential switch between its two capacitors, which needs half the width
* of a switch to ground on each side for the same Q (about 18 at 1.2 V) and leaves less
* capacitance behind when off. The small switches to VSS only hold the nodes at 0 V when on.
* The rhigh pull-ups hold an off bit's nodes at the tank common mode, so no junction
* forward-biases on the swing and the off nodes stay within 0.4 to 1.2 V at ff_cold.
XCP0 TANKP SP0 cap_cmim w=2.74u l=2.74u
XCN0 TANKN SN0 cap_cmim w=2.74u l=2.74u
XS0 SP0 B0 SN0 VSS sg13_lv_nmos w=10u l=0.13u ng=5
XDP0 SP0 B0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDN0 SN0 B0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XRP0 CT SP0 VSS rhigh w=0.5u l=20u
XRN0 CT SN0 VSS rhigh w=0.5u l=20u

XCP1 TANKP SP1 cap_cmim w=3.68u l=3.68u
XCN1 TANKN SN1 cap_cmim w=3.68u l=3.68u
XS1 SP1 B1 SN1 VSS sg13_lv_nmos w=20u l=0.13u ng=10
XDP1 SP1 B1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDN1 SN1 B1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XRP1 CT SP1 VSS rhigh w=0.5u l=20u
XRN1 CT SN1 VSS rhigh w=0.5u l=20u

XCP2 TANKP SP2 cap_cmim w=5.15u l=5.15u
XCN2 TANKN SN2 cap_cmim w=5.15u l=5.15u
XS2 SP2 B2 SN2 VSS sg13_lv_nmos w=40u l=0.13u ng=20
XDP2 SP2 B2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XDN2 SN2 B2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRP2 CT SP2 VSS rhigh w=0.5u l=20u
XRN2 CT SN2 VSS rhigh w=0.5u l=20u

* supply decoupling
XCDEC VDD VSS cap_cmim w=26u l=26u

.ends vco
