* Comparator input stage, schematic

.subckt sacomp inp inn clk en out outb vdd vss
XMPT1 ptail1 bias vdd vdd sg13_lv_pmos w=16u l=1u ng=8
XMPP1 qn inp ptail1 ptail1 sg13_lv_pmos w=80u l=0.5u ng=16    ; input pair
XMPN1 qp inn ptail1 ptail1 sg13_lv_pmos w=80u l=0.5u ng=16
.ends
