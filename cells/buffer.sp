* buffer: AC-coupled cascode that drives the class E switch gate

* The load inductor (190 pH to VDD) sits outside. It resonates the series pair Cc and
* switch gate plus the cascode drain near 24 GHz.
.subckt buffer VDD VSS TANKP TANKN VBN VCAS BUFD SWG

* input coupling from tank P, gate biased from the mirror
* 150 fF against the 60 fF input keeps the tank load near 43 fF
XCIN TANKP ING cap_cmim w=10u l=10u
XRIN VBN ING VSS rppd w=0.5u l=9.5u

* cascode, 16 mA at 80x the bias diode
* The cascode device is twice as wide so its lower Vgs leaves the input device out of
* triode and the drain can swing further down.
XM1 MID ING VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40
XM2 BUFD VCAS MID VSS sg13_lv_nmos w=160u l=0.13u ng=40
* RF ground at the cascode gate
XCCAS VCAS VSS cap_cmim w=26u l=26u

* dummy input on tank N, same coupling and device, so the tank sees a balanced load
* Drain and source are tied, so the dummy draws no current.
XCIND TANKN INGD cap_cmim w=10u l=10u
XRIND VBN INGD VSS rppd w=0.5u l=9.5u
XM1D VSS INGD VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40

* coupling to the switch gate, about 8x its gate capacitance at bias
XCC BUFD SWG cap_cmim w=36.5u l=36.5u

* supply decoupling for the load inductor's return
XCDEC VDD VSS cap_cmim w=36.5u l=36.5u

.ends buffer
