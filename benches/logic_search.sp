* Synthesised trim logic on transistors, clk running

* The including command puts the logic netlist ahead of this file and sets reset_ns, start_ns,
* from_ns, to_ns and stop_ns. With held=1, reset stays low and trim_start high from the start, and
* the command sets the registers with .ic lines.

* Supplies and inputs
VDDT vdd_trim 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
RCLK clk_src clk 50
VRESET reset_src 0 pwl(0 {vdd*(1 - held)} {reset_ns*1n} {vdd*(1 - held)} {reset_ns*1n + 0.1n} 0)
RRESET reset_src reset 1k
VSTART start_src 0 pwl(0 {vdd*held} {start_ns*1n} {vdd*held} {start_ns*1n + 0.1n} {vdd})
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

* Window of the average
.csparam stop_time={stop_ns*1n}
.csparam window_start={from_ns*1n}
.csparam window_end={to_ns*1n}

* Steps of up to 1 ns between edges
* ngspice averages from the first to the last saved point inside the window, so each end sits on a
* clk edge, where the source always puts a point.
.control
save i(VDDT) v(trim_done) v(trim_en)
tran 200p $&stop_time 0 1n
meas tran i_logic avg i(VDDT) from=$&window_start to=$&window_end
meas tran done_v find v(trim_done) at=$&stop_time
meas tran en_v find v(trim_en) at=$&stop_time
let logic_ua = -i_logic*1e6
echo "logic_ua = $&logic_ua"
echo "logic_done_v = $&done_v"
echo "logic_en_v = $&en_v"
.endc
