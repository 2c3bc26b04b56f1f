Trim logic in d_cosim: found code and done flag

.include sg13g2_stdcell.spice

* Supply
VDD vdd 0 {vdd}

* Clock and controls through 50 ohm with 100 ps edges
VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
RCLK clk_src clk 50
CCLK clk 0 20f                                   ; wire estimate
VRESET reset_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
RRESET reset_src reset 50
CRESET reset 0 20f                               ; wire estimate
VSTART start_src 0 pwl(0 0 52n 0 52.1n {vdd} 90n {vdd} 90.1n 0)
RSTART start_src trim_start 50
CSTART trim_start 0 20f                          ; wire estimate
VMODE mode_src 0 {vdd}
RMODE mode_src mode 50
VFUSE_HIGH fuse_high_src 0 {vdd}
RFUSE_HIGH fuse_high_src fuse_high 50
VFUSE_LOW fuse_low_src 0 0
RFUSE_LOW fuse_low_src fuse_low 50

* Inputs into the digital domain
* Keep one threshold, because a pass through the unknown state is an extra clock edge in Verilog.
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
AIN [clk reset trim_start mode fuse_low fuse_high fuse_high fuse_low] [d_clk d_reset d_start d_mode d_fuse3 d_fuse2 d_fuse1 d_fuse0] to_digital

* Trim logic
* The output delay stands in for clock-to-output of a flop and a multiplexer.
.model trim_logic d_cosim delay=300p simulation="ivlng" sim_args=["$ROOT/build/logic/trim_fsm_cosim.vvp"]
ALOGIC [d_clk d_reset d_start d_mode d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_cmp]
+ [d_bank3 d_bank2 d_bank1 d_bank0 d_done d_code3 d_code2 d_code1 d_code0 d_en d_ph d_take] trim_logic

* Outputs through the kit's buffers
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)
AOUT [d_bank3 d_bank2 d_bank1 d_bank0 d_done d_code3 d_code2 d_code1 d_code0 d_en d_ph d_take]
+ [a_bank3 a_bank2 a_bank1 a_bank0 a_done a_code3 a_code2 a_code1 a_code0 a_en a_ph a_take] to_analog
XBUF_BANK3 bank_code3 a_bank3 vdd 0 sg13g2_buf_1
XBUF_BANK2 bank_code2 a_bank2 vdd 0 sg13g2_buf_1
XBUF_BANK1 bank_code1 a_bank1 vdd 0 sg13g2_buf_1
XBUF_BANK0 bank_code0 a_bank0 vdd 0 sg13g2_buf_1
XBUF_DONE trim_done a_done vdd 0 sg13g2_buf_1
XBUF_CODE3 code3 a_code3 vdd 0 sg13g2_buf_1
XBUF_CODE2 code2 a_code2 vdd 0 sg13g2_buf_1
XBUF_CODE1 code1 a_code1 vdd 0 sg13g2_buf_1
XBUF_CODE0 code0 a_code0 vdd 0 sg13g2_buf_1
XBUF_EN trim_en a_en vdd 0 sg13g2_buf_1
XBUF_PH ph a_ph vdd 0 sg13g2_buf_1
XBUF_TAKE take a_take vdd 0 sg13g2_buf_1

* Output loads
CBANK3 bank_code3 0 20f                          ; wire estimate
CBANK2 bank_code2 0 20f                          ; wire estimate
CBANK1 bank_code1 0 20f                          ; wire estimate
CBANK0 bank_code0 0 20f                          ; wire estimate
CDONE trim_done 0 20f                            ; wire estimate
CCODE3 code3 0 20f                               ; wire estimate
CCODE2 code2 0 20f                               ; wire estimate
CCODE1 code1 0 20f                               ; wire estimate
CCODE0 code0 0 20f                               ; wire estimate
CEN trim_en 0 20f                                ; wire estimate
CPH ph 0 20f                                     ; wire estimate
CTAKE take 0 20f                                 ; wire estimate

* Comparator stand-in
* The decision is 1 for every code up to 9 and 0 above it, so the last code taken is 9.
ABANK [bank_code3 bank_code2 bank_code1] [s_bank3 s_bank2 s_bank1] to_digital
.model stand_in_or d_or(rise_delay=100p fall_delay=100p)
.model stand_in_nand d_nand(rise_delay=100p fall_delay=100p)
AOR [s_bank2 s_bank1] s_upper stand_in_or
ANAND [s_bank3 s_upper] d_cmp stand_in_nand

.control
set num_threads=1
tran 10p 500n
let half = 0.5 * v(vdd)[0]

* Read the codes before start and after the search
meas tran fuse3 find v(bank_code3) at=45n
meas tran fuse2 find v(bank_code2) at=45n
meas tran fuse1 find v(bank_code1) at=45n
meas tran fuse0 find v(bank_code0) at=45n
meas tran code3_v find v(code3) at=490n
meas tran code2_v find v(code2) at=490n
meas tran code1_v find v(code1) at=490n
meas tran code0_v find v(code0) at=490n
meas tran bank3_v find v(bank_code3) at=490n
meas tran bank2_v find v(bank_code2) at=490n
meas tran bank1_v find v(bank_code1) at=490n
meas tran bank0_v find v(bank_code0) at=490n
meas tran done_v find v(trim_done) at=490n
meas tran en_v find v(trim_en) at=490n
meas tran done_ns when v(trim_done)=$&half rise=1

* Time the first slot's strobe and track windows
meas tran ph_width trig v(ph) val=$&half rise=1 targ v(ph) val=$&half fall=1
meas tran take_width trig v(take) val=$&half rise=1 targ v(take) val=$&half fall=1

* Turn levels into codes
let fuse_code = 8*(fuse3 gt half) + 4*(fuse2 gt half) + 2*(fuse1 gt half) + (fuse0 gt half)
let found_code = 8*(code3_v gt half) + 4*(code2_v gt half) + 2*(code1_v gt half) + (code0_v gt half)
let bank_code = 8*(bank3_v gt half) + 4*(bank2_v gt half) + 2*(bank1_v gt half) + (bank0_v gt half)
let done = done_v gt half
let trim_en = en_v gt half
let done_time = done_ns * 1e9
let ph_ns = ph_width * 1e9
let take_ns = take_width * 1e9
echo "fuse_code_before = $&fuse_code"
echo "found_code = $&found_code"
echo "bank_code_after = $&bank_code"
echo "done = $&done"
echo "trim_en_after = $&trim_en"
echo "done_time_ns = $&done_time"
echo "ph_width_ns = $&ph_ns"
echo "take_width_ns = $&take_ns"
.endc
.end
