* bias: reference mirror for the oscillator tail, buffer and switch gate

* The IREF diode and leg A always run, so the oscillator tail gate is settled before
* EN_OSC. EN_PA switches legs B and C and the cascode gate.
.subckt bias VDD VSS IREF EN_PA VBP VBN VCAS VSW

* reference diode, 100 uA
XDREF IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2

* leg A: 200 uA into the PMOS diode for the oscillator tail
XNA VBP IREF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
XPA VBP VBP SA VDD sg13_lv_pmos w=10u l=0.13u ng=2
* always-on replica of the tail enable switch, so diode and tail see the same drop
XPAS SA VSS VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2

* enable inverters
XI1P ENB EN_PA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XI1N ENB EN_PA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XI2P VCAS ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XI2N VCAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* leg B: 200 uA into the buffer diode, 1/60 of the buffer input device
XPB VBN VBP SB VDD sg13_lv_pmos w=10u l=0.13u ng=2
XPBS SB ENB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XDB VBN VBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDBOFF VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* leg C: 50 uA into the switch-gate diode
* At 33 uA/um the gate sits about 0.1 V above threshold, so the switch conducts for a
* little over half the period with the drive the buffer can give.
XPC VSW VBP SCS VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
XPCS SCS ENB VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
XDC VSW VSW VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XDCOFF VSW ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends bias
