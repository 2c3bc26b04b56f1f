* Lumped inductor, Q 15 at 60 GHz

.subckt ind_q15 a b sub l=133p cpar=4f
* Series loss
L1 a mid {l}
R1 mid b {6.2832*60e9*l/15}    ; Q = 15 at 60 GHz

* Substrate capacitance, split to both ends
C1 a sub {cpar/2}
C2 b sub {cpar/2}
.ends
