* ind: lumped inductor, Q of 10 at 24.15 GHz

* The kit has no inductor model. The series R is fixed at the 24.15 GHz value, so the
* DC resistance is pessimistic and the feed drop in the output stage is on the safe side.
.subckt ind a b l=100p
L1 a mid {l}
R1 mid b {2*3.14159265*24.15e9*l/10}
.ends ind
