* bias: reference mirror for the oscillator tail, buffer input, switch gate and cascode gate

* The IREF diode and leg A always run, so the oscillator tail gate is settled before
* EN_OSC. EN_PA gates the cascode gate VCAS and the switch gate's own bias leg.
.subckt bias VDD VSS IREF EN_PA VBP VBN VCAS VSW

* reference diode, 100 uA at 62.5 uA/um
* Its gate voltage is the bias of the buffer input and of the switch gate, so no PMOS leg
* stands in series with a 0.8 V diode at 1.08 V.
XDREF IREF IREF VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1

* leg A: 280 uA into the PMOS diode for the oscillator tail
* Set for tank swing at ss_hot, which drives the buffer, against the pair's 1.65 V at ff_cold.
XNA VBP IREF VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3
* The diode runs at 14 uA/um, so VBP stays high enough to keep XNA 100 mV clear of
* triode at 1.08 V. The tail copies it at its own ratio.
XPA VBP VBP SA VDD sg13_lv_pmos w=20u l=0.13u ng=4
* always-on series PMOS under the diode; the tail has none, which the leg current allows for
XPAS SA VSS VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2

* supply feed-forward: takes current from leg A in proportion to VDD above a knee
* Above the knee the tail leaves triode and the tank grows with VDD; the pair's single-ended
* peak is its stress. The current of 5 kohm (in two parts) less a copy of IREF flows in XNFD,
* and five times that is fed into VBP, so less of leg A flows in the tail's diode. Below the
* knee XNFC takes all of the resistor's current and the leg gives nothing. XNFL holds XNFO
* under about 75 uA (so under about 375 uA at VBP), because the knee comes early at the fast
* corner and an unlimited leg starved the tank there.
XRFF1 VDD FFR VSS rppd w=0.5u l=4.75u
XRFF2 FFR FF VSS rppd w=0.5u l=4.75u
XNFC FF IREF VSS VSS sg13_lv_nmos w=1.9u l=0.13u ng=1
XNFD FF FF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNFO FG FF FS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNFL FS IREF VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XPFD FG FG VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPFO VBP FG VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5

* enable inverter
XI1P ENB EN_PA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XI1N ENB EN_PA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* buffer input bias: the reference behind two filter stages, always charged
* No DC current flows past the diode, so VBN equals its voltage. Carrier on these nodes
* reached the tail mirror and pulled the oscillator, hence two RC stages. The PMOS is the
* second stage's resistor; with its gate at VSS and its bulk at VDD it passes no current
* and only has to hold VBN, which stays charged while the buffer is off (VCAS low).
XRSEP IREF IRF VSS rppd w=0.5u l=3.7u
XCREF IRF VSS cap_cmim w=13.8u l=25.5u
XPRF IRF VSS VBN VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCBN VBN VSS cap_cmim w=36u l=36u

* switch gate bias: its own mirror of IREF into its own diode
* A leg of its own charges the 2 pF filter in about 10 ns when EN_PA rises, where the
* 100 uA reference took over 100 ns, and the carrier on the switch gate reaches no other
* bias node. Its PMOS gate comes from a diode of its own rather than VBP, so the tail's
* supply feed-forward never moves the switch bias or its S12 null. XPSW gives less than
* 280 uA at 1.08 V, so the diode is narrower than XNA to hold the reference diode's Vgs
* at ss_hot with a few mV to spare.
XNSM VBS IREF VSS VSS sg13_lv_nmos w=1.12u l=0.13u ng=1
XPSD VBS VBS SB VDD sg13_lv_pmos w=5u l=0.13u ng=1
XPSE SB ENB VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3
XPSW VSWD VBS SB VDD sg13_lv_pmos w=20u l=0.13u ng=4
XDSW VSWD VSWD VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=3
XNOFF VSWD ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* switch gate filter, 2 kohm and 2 pF
XRSW VSWD VSW VSS rppd w=0.5u l=3.7u
XCSW VSW VSS cap_cmim w=36u l=36u

* cascode gate: VDD less about 30 mV, from a 31 uA sink through 1 kohm
* The cascode then leaves the input device 70 mV above vdsat at ss_cold.
XPCS VCT ENB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XRC VCT VCAS VSS rppd w=0.5u l=1.6u
XNC VCAS IREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* release: pulls VCAS and its 3 pF bypass to VSS within a few ns of EN_PA falling,
* where the 31 uA sink alone left the buffer running for 90 ns
XNCO VCAS ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends bias
