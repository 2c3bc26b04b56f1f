* Synthesised trim logic on transistors over a whole search, clk running

* The including command puts the logic netlist ahead of this file. Windows in ns: idle from 100
* to 300 before trim_start at 300, the search from 380 to 620, idle from 800 to 1000 after trim_done.

* Supplies and inputs
VDDT vdd_trim 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
RCLK clk_src clk 50
VRESET reset_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
RRESET reset_src reset 1k
VSTART start_src 0 pwl(0 0 300n 0 300.1n {vdd})
RSTART start_src trim_start 1k
VMODE mode_src 0 {vdd}
RMODE mode_src mode 1k
VCMP cmp_src 0 pulse(0 {vdd} 7n 100p 100p 19.9n 40n)
RCMP cmp_src cmp 1k
VF0 fuse_code0 0 0
VF1 fuse_code1 0 0
VF2 fuse_code2 0 0
VF3 fuse_code3 0 {vdd}

* Logic and its next stages
XLOGIC clk reset trim_start mode fuse_code0 fuse_code1 fuse_code2 fuse_code3 cmp
+ bank_code0 bank_code1 bank_code2 bank_code3 trim_done code0 code1 code2 code3
+ trim_en ph take vdd_trim 0 trim_logic
XLOAD_BANK0 load_bank0 bank_code0 vdd_trim 0 sg13g2_buf_1
XLOAD_BANK1 load_bank1 bank_code1 vdd_trim 0 sg13g2_buf_1
XLOAD_BANK2 load_bank2 bank_code2 vdd_trim 0 sg13g2_buf_1
XLOAD_BANK3 load_bank3 bank_code3 vdd_trim 0 sg13g2_buf_1
XLOAD_DONE load_done trim_done vdd_trim 0 sg13g2_buf_1
XLOAD_CODE0 load_code0 code0 vdd_trim 0 sg13g2_buf_1
XLOAD_CODE1 load_code1 code1 vdd_trim 0 sg13g2_buf_1
XLOAD_CODE2 load_code2 code2 vdd_trim 0 sg13g2_buf_1
XLOAD_CODE3 load_code3 code3 vdd_trim 0 sg13g2_buf_1
XLOAD_EN load_en trim_en vdd_trim 0 sg13g2_buf_1
XLOAD_PH load_ph ph vdd_trim 0 sg13g2_buf_1
XLOAD_TAKE load_take take vdd_trim 0 sg13g2_buf_1

.control
tran 200p 1000n
meas tran i_before avg i(VDDT) from=100n to=300n
meas tran i_search avg i(VDDT) from=380n to=620n
meas tran i_after avg i(VDDT) from=800n to=1000n
meas tran done_v find v(trim_done) at=800n
meas tran en_v find v(trim_en) at=800n
let before_ua = -i_before*1e6
let search_ua = -i_search*1e6
let after_ua = -i_after*1e6
echo "logic_before_ua = $&before_ua"
echo "logic_search_ua = $&search_ua"
echo "logic_after_ua = $&after_ua"
echo "logic_done_v = $&done_v"
echo "logic_en_v = $&en_v"
.endc
