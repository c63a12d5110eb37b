* pa_switch: class E switch with its neutralization capacitor and shunt capacitance

* L_n (320 pH) runs outside from SWG to NEUT. With Cn in series it places the S12 null
* of the output stage near 24.15 GHz with the Cgd seen at the gate bias. The buffer's load
* is in that loop too: with L_buf at 78 pH, 340 pH left ff_cold with only a dip at 16 GHz.
.subckt pa_switch VSS VSW SWG DRAIN NEUT

* switch, 400 um in 5 um fingers
* 200 um was on-resistance-limited; 400 um still fits its drain junction inside C.
XSW DRAIN GATE VSS VSS sg13_lv_nmos w=400u l=0.13u ng=80

* Series gate resistance of 0.75 ohm damps the input above 30 GHz, where the
* neutralization branch turns inductive.
XRGS SWG GATE VSS rppd w=262u l=0.5u

* gate bias from the mirror, 220 ohm
* The switch runs at high gm at its bias, and with 2 kohm the gate was nearly lossless
* below 5 GHz, where K fell to 0.3. 220 ohm costs about 0.3 dB at ss_hot.
XRG VSW SWG VSS rppd w=1u l=0.6u

* neutralization DC block, 1 pF, with 1.7 ohm in series
* Below resonance the branch adds Cn to Cgd. The resistor damps that loop and lifts K
* at ff_cold from 0.8 to 1.2 near 4 GHz for another 0.3 dB.
XCN NEUTR DRAIN cap_cmim w=26u l=26u
XRCN NEUT NEUTR VSS rppd w=120u l=0.5u

* class E shunt capacitance: 226 fF less the switch's drain junction and the drawn drain
* wiring (about 106 fF extracted), trimmed for power on the extracted core
XCSH DRAIN VSS cap_cmim w=5.5u l=5.5u

.ends pa_switch
