* buffer: AC-coupled cascode that drives the class E switch gate

* The load inductor (78 pH to VDD) sits outside. It resonates the cascode drain and the
* series pair Cc and switch gate near 24 GHz.
.subckt buffer VDD VSS TANKP TANKN VBN VCAS BUFD SWG

* input coupling from tank P, gate biased from the mirror
* 154 fF against the 120 fF input; a smaller Cin starves the input at ss_hot
XCIN TANKP ING cap_cmim w=10u l=10u
XRIN VBN ING VSS rppd w=0.5u l=9.5u

* cascode, 15 mA quiescent at the reference diode's 62.5 uA/um
* The cascode device runs at 37 uA/um so its low Vgs keeps the input device in
* saturation with VCAS just under VDD at 1.08 V.
XM1 MID ING VSS VSS sg13_lv_nmos w=240u l=0.13u ng=120
XM2 BUFD VCAS MID VSS sg13_lv_nmos w=400u l=0.13u ng=120
* RF ground at the cascode gate, 2 ohm at f0 against 70 ohm of Cgd
XCCAS VCAS VSS cap_cmim w=45u l=45u

* dummy input on tank N, same coupling and device as the active input
* Drain and source sit at VSS, so it draws no current, but at that operating point it loads
* tank N with about twice the active input's capacitance. The tank is not balanced.
XCIND TANKN INGD cap_cmim w=10u l=10u
XRIND VBN INGD VSS rppd w=0.5u l=9.5u
XM1D VSS INGD VSS VSS sg13_lv_nmos w=240u l=0.13u ng=120
* MID couples into ING through Cgd of M1. An equal MIM from MID into the dummy side makes
* that injection common mode on the tank, which cut pulling into 2:1 from 2.1 to 1.2 MHz.
XCXN MID INGD cap_cmim w=7u l=7u

* coupling to the switch gate, 1.2 pF
XCC BUFD SWG cap_cmim w=28u l=28u

* supply decoupling for the load inductor's return
XCDEC VDD VSS cap_cmim w=36.5u l=36.5u

.ends buffer
