* pohtrimswitch analog top

* ltol scales the three lumped inductors and the wiring estimates, and l4tol L4 alone, for the inductor
* tolerance cases
.subckt pohtrimswitch tx ant rx mode clk bank0 bank1 bank2 bank3 trim_en take ph cmp vdd vdd_trim vss
+ ltol=1 l4tol=1
XAFE tx ant rx mode bank0 bank1 bank2 bank3 trim_en take clk det hold vdd vdd_trim vss afe
+ ltol={ltol} l4tol={l4tol}

* Comparator, its strobe and enable
XSTROBE strobe clk ph vdd_trim vss sg13g2_and2_1
XCMPEN cmp_en trim_en vdd_trim vss sg13g2_buf_1
XCMP det hold strobe cmp_en cmp cmp_b vdd_trim vss sacomp
.ends
