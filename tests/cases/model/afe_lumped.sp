* Front end with named inductor values

.param l3_lumped=133p
.param l4_lumped=126p
.param l5_lumped=100p

.subckt afe tx ant rx vss ltol=1 l4tol=1
XL3 txn brn vss ind_q15 l={l3_lumped} tol={ltol}
XL4 antn rxn vss ind_q15 l={l4_lumped} tol={ltol*l4tol}
XL5 rxn l5n vss ind_q15 l={l5_lumped} tol={ltol}
.ends
