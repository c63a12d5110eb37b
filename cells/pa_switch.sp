* pa_switch: class E switch with its neutralization capacitor and shunt capacitance

* L_n (438 pH) runs outside from SWG to NEUT. With Cn in series it resonates the
* operating Cgd (about 110 fF between bias and triode) at 24.15 GHz.
.subckt pa_switch VSS VSW SWG DRAIN NEUT

* switch, 200 um: 3.5 ohm at full drive against R of 20 ohm
XSW DRAIN SWG VSS VSS sg13_lv_nmos w=200u l=0.13u ng=40

* gate bias near threshold, 2 kohm against 26 ohm of gate reactance
XRG VSW SWG VSS rppd w=0.5u l=3.7u

* neutralization DC block, 1 pF
XCN NEUT DRAIN cap_cmim w=26u l=26u

* class E shunt capacitance: 226 fF less about 40 fF of drain junction and wiring
XCSH DRAIN VSS cap_cmim w=10.7u l=10.7u

* wire load estimate
CWD DRAIN VSS 10f
CWG SWG VSS 10f
.ends pa_switch
