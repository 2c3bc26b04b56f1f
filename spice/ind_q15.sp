* Lumped inductor, Q 15 at 60 GHz

.subckt ind_q15 a b sub l=133p cpar=4f tol=1
* Series loss
* The tolerance scales L and R together, so Q stays 15 at 60 GHz.
L1 a mid {l*tol}
R1 mid b {6.2832*60e9*l*tol/15}

* Substrate capacitance, split to both ends
C1 a sub {cpar/2}
C2 b sub {cpar/2}
.ends
