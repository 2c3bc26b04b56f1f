* pohtrimswitch analog top

.subckt pohtrimswitch tx ant rx mode clk bank0 bank1 bank2 bank3 trim_en take ph cmp vdd vdd_trim vss
XAFE tx ant rx mode bank0 bank1 bank2 bank3 trim_en take clk det hold vdd vdd_trim vss afe

* Comparator, its strobe and enable
XSTROBE strobe clk ph vdd_trim vss sg13g2_and2_1
XCMPEN cmp_en trim_en vdd_trim vss sg13g2_buf_1
XCMP det hold strobe cmp_en cmp cmp_b vdd_trim vss sacomp
.ends
