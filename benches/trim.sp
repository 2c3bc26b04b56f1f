Whole-circuit trim search at 0 dBm and 60 GHz

.include $ROOT/spice/afe.sp
.include $ROOT/spice/pohtrimswitch.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies
VDD vdd 0 {vdd}
VDDT vdd_trim 0 {vdd}

* Tone and time step
* Trapezoidal steps of a fixed length h show the network a tone at f as one at tan(pi f h)/(pi h).
* The source is pre-warped so that 1.75 ps steps show it 60.72 GHz, as the former 1 ps steps showed
* a 60 GHz tone. Steps of 2 ps moved code 15's loss by 0.024 dB. No multiple of the step may equal
* the logic's 300 ps output delay, or a time point lands within rounding of an output event and the
* run stops with a time step too small.
.param tone_step=1.747778p
.param tone_seen=60.719g
.param half_turn=3.141592653589793
.param tone_source={atan(half_turn*tone_seen*tone_step)/(half_turn*tone_step)}
.csparam step_ctl={tone_step}

* RF ports, 0 dBm available at TX
VTX tx_src 0 sin(0 0.632456 {tone_source})
RTX tx_src tx 50
RANT ant 0 50
RRX rx 0 50

* Clock and tester pins through 50 ohm with 100 ps edges
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
RCLK clk_src clk 50
VSTART start_src 0 pwl(0 0 11.2n 0 11.3n {vdd})
RSTART start_src trim_start 50
VMODE mode_src 0 {vdd}
RMODE mode_src mode 50
VFUSE_HIGH fuse_high_src 0 {vdd}
RFUSE_HIGH fuse_high_src fuse_high 50
VFUSE_LOW fuse_low_src 0 0
RFUSE_LOW fuse_low_src fuse_low 50

* Trim logic in co-simulation
* One threshold, because an edge through the unknown state clocks the logic twice
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
AIN [mode fuse_high fuse_low fuse_low fuse_low cmp] [d_mode d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_cmp] to_digital

* Clock, reset and start reach the logic as digital vectors
* Each edge is where the analog pin crosses mid-rail plus the bridge delay, so the logic sees the
* same times as through adc_bridge, with no threshold crossing to resolve at every tester edge.
ATESTER [d_clk d_reset d_start] tester_vectors
.model tester_vectors d_source(input_file="tester.vec")
.model trim_logic d_cosim delay=300p simulation="ivlng" sim_args=["$ROOT/build/logic/trim_fsm_cosim.vvp"]
ALOGIC [d_clk d_reset d_start d_mode d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_cmp]
+ [d_bank3 d_bank2 d_bank1 d_bank0 d_done d_code3 d_code2 d_code1 d_code0 d_en d_ph d_take] trim_logic
* trim_done and code[3:0] are read at the bridge, because the tester pins load nothing that the search sees
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)
AOUT [d_bank3 d_bank2 d_bank1 d_bank0 d_done d_code3 d_code2 d_code1 d_code0 d_en d_ph d_take]
+ [bank3 bank2 bank1 bank0 trim_done code3 code2 code1 code0 trim_en ph take] to_analog

* Macro
XTOP tx ant rx mode clk bank0 bank1 bank2 bank3 trim_en take ph cmp vdd vdd_trim 0 pohtrimswitch
+ ltol={ltol} l4tol={l4tol}
XLOAD_CMP cmp_load cmp vdd_trim 0 sg13g2_buf_1        ; logic input as the comparator's load

* Comparator offset, for the control section
.csparam vos_ctl={vos}

* Relative tolerance is relaxed to 1e-3 here because every code is compared within the same run.
* The extracted blocks tie each resistor body's capacitance to ground through 1e15 ohm only, and
* those nodes cost a third of the run. A 1e12 ohm shunt on every node removes that cost and drains
* the hold capacitor by less than 1 uV over a comparison.
.options method=trap reltol=1e-3 rshunt=1e12
.save v(ant) v(vdd) v(xtop.xafe.k0) v(xtop.xafe.k1) v(xtop.xafe.k2) v(xtop.xafe.k3) v(code0) v(code1) v(code2) v(code3) v(trim_done) v(trim_start) v(xtop.det) v(xtop.hold) v(cmp)
.control
* Apply the offset as a threshold shift of every finger of the first input device
* A shift of d on this pMOS acts as d added to the live input, so -vos gives live minus vos. The script
* writes no file when the simulated comparator has another finger count on inp than its schematic,
* and the source line then stops the run.
let shift = -vos_ctl
shell rm -f offset.ngs
shell python3 $ROOT/benches/offset_fingers.py cells.spice $ROOT/spice/sacomp.sp sacomp xtop.xcmp offset.ngs
source offset.ngs
let vos_mv = vos_ctl*1000
echo "vos_applied_mv = $&vos_mv"

* Write the tester vectors: clk, reset, trim_start
shell rm -f tester.vec
echo "0 0s 1s 0s" > tester.vec
echo "2.572e-9 1s 1s 0s" >> tester.vec
echo "5.07e-9 1s 0s 0s" >> tester.vec
echo "7.572e-9 0s 0s 0s" >> tester.vec
echo "11.27e-9 0s 0s 1s" >> tester.vec
let cycle = 1
dowhile cycle < 37
  let rise = 2.572e-9 + cycle*10e-9
  let fall = rise + 5e-9
  echo "$&rise 1s 0s 1s" >> tester.vec
  echo "$&fall 0s 0s 1s" >> tester.vec
  let cycle = cycle + 1
end

* Keep trtol at its default
* XSPICE lowers trtol to 1 whenever A devices are present, which splits the steps and rejects
* about a quarter of them. With the default, the step limit alone sets the step.
set xtrtol=7

* Print the device count, then run the search at the fixed step
inventory
tran 1p 361.5n 0 $&step_ctl

* Write one line a clock cycle: ANT level, codes, detector and held levels
shell rm -f windows.txt
echo "# time_ns ant_rms_v bank trim_done code started det_v hold_v" > windows.txt
let half = 0.5 * v(vdd)[0]
let n = 0
dowhile n < 36
  let t_start = 2.5e-9 + n*10e-9 + 6.5e-9
  let t_stop = t_start + 2e-9
  meas tran ant_rms rms v(ant) from=$&t_start to=$&t_stop
  meas tran k0 find v(xtop.xafe.k0) at=$&t_stop
  meas tran k1 find v(xtop.xafe.k1) at=$&t_stop
  meas tran k2 find v(xtop.xafe.k2) at=$&t_stop
  meas tran k3 find v(xtop.xafe.k3) at=$&t_stop
  meas tran c0 find v(code0) at=$&t_stop
  meas tran c1 find v(code1) at=$&t_stop
  meas tran c2 find v(code2) at=$&t_stop
  meas tran c3 find v(code3) at=$&t_stop
  meas tran done_level find v(trim_done) at=$&t_stop
  meas tran start_level find v(trim_start) at=$&t_stop

  * Detector and held levels just before the next rising clock edge, where the comparator strobes
  * The last edge falls after the end of the run, so its levels are taken at the last time point.
  let t_compare = t_stop + 1.5e-9
  if t_compare > 361.4e-9
    let t_compare = 361.4e-9
  end
  meas tran det_level find v(xtop.det) at=$&t_compare
  meas tran hold_level find v(xtop.hold) at=$&t_compare

  let bank = (k0 gt half) + 2*(k1 gt half) + 4*(k2 gt half) + 8*(k3 gt half)
  let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half)
  let done = done_level gt half
  let started = start_level gt half
  let time_ns = t_stop*1e9
  echo "$&time_ns $&ant_rms $&bank $&done $&code $&started $&det_level $&hold_level" >> windows.txt
  let n = n + 1
end

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
