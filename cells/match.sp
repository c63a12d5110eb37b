* match: class E DC feed and L-section from 20 ohm at the drain to the 50 ohm port

* The finite-feed class E network wants 97 pH at R of 20 ohm. The L-section then
* takes 24.5 ohm in series and 40.8 ohm in shunt at 24.15 GHz (Q of 1.22).
.subckt match VDDPA VSS DRAIN RFOUT

* DC feed and its decoupling
XLDC VDDPA DRAIN ind l=97p
XCDEC VDDPA VSS cap_cmim w=52u l=52u

* series arm: 1 pF DC block (-6.6 ohm) and 210 pH (+31.9 ohm)
* 210 pH rather than 205 takes up the 12 fF on SER, so the drain still sees 20.3 ohm.
XCS DRAIN SER cap_cmim w=26u l=26u
XLS SER RFOUT ind l=210p

* shunt arm across the port: a series trap at 48.4 GHz that looks like 151 fF at 24.15 GHz
* With the port's 10 fF of wiring beside it the port still sees 161 fF. 93 pH with 116 fF
* shorts the second harmonic to the inductor's 1.4 ohm, for about 0.1 mW of loss in the arm.
XLP RFOUT TRAP ind l=93p
XCP TRAP VSS cap_cmim w=8.7u l=8.7u

* wire loads, estimated (plain capacitors) as in the top level
* C_s's bottom plate is on SER: 27 um square of Metal5 over substrate gives 8.2 fF, which the
* kit's MIM model leaves out. Leads are 10 um TopMetal2: 30 um to L_s, 80 um from L_s past
* the trap to the port, 15 um of 6 um from L_p to C_p.
CWSER SER VSS 12f
CWOUT RFOUT VSS 10f
CWTRAP TRAP VSS 1.5f
.ends match
