* pa_switch: class E switch with its neutralization capacitor and shunt capacitance

* L_n (390 pH) runs outside from SWG to NEUT. With Cn in series it resonates the
* operating Cgd (about 110 fF between bias and triode) near 24.15 GHz.
.subckt pa_switch VSS VSW SWG DRAIN NEUT

* switch, 200 um: 3.5 ohm at full drive against R of 20 ohm
XSW DRAIN GATE VSS VSS sg13_lv_nmos w=200u l=0.13u ng=40

* Series gate resistance of 1.5 ohm damps the input above 30 GHz, where the neutralization
* branch turns inductive and K fell to 0.77 without it. It costs about 0.4 dB of power.
XRGS SWG GATE VSS rppd w=80u l=0.2u

* gate bias from the mirror, 2 kohm against 26 ohm of gate reactance
XRG VSW SWG VSS rppd w=0.5u l=3.7u

* neutralization DC block, 1 pF
XCN NEUT DRAIN cap_cmim w=26u l=26u

* class E shunt capacitance: 226 fF less about 40 fF of drain junction and wiring,
* trimmed up to 220 fF for the most power with the drive the buffer gives
XCSH DRAIN VSS cap_cmim w=12u l=12u

.ends pa_switch
