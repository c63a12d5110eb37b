* match: class E DC feed and L-section from 20 ohm at the drain to the 50 ohm port

* The finite-feed class E network wants 97 pH at R of 20 ohm. The L-section then
* takes 24.5 ohm in series and 40.8 ohm in shunt at 24.15 GHz (Q of 1.22).
.subckt match VDDPA VSS DRAIN RFOUT

* DC feed and its decoupling
XLDC VDDPA DRAIN ind l=97p
XCDEC VDDPA VSS cap_cmim w=52u l=52u

* series arm: 1 pF DC block (-6.6 ohm) and 205 pH (+31.1 ohm)
XCS DRAIN SER cap_cmim w=26u l=26u
XLS SER RFOUT ind l=205p

* shunt arm across the port: a series trap at 48.3 GHz that looks like 161 fF at 24.15 GHz
* 90 pH with 121 fF gives -3 wL = -40.9 ohm at the carrier and shorts the second harmonic
* to the inductor's 1.4 ohm, for about 0.1 mW of loss in the arm.
XLP RFOUT TRAP ind l=90p
XCP TRAP VSS cap_cmim w=8.9u l=8.9u
.ends match
