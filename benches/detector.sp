Detector slope at 0 dBm into TX

.include $ROOT/spice/afe.sp
.include $ROOT/spice/pohtrimswitch.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies
VDD vdd 0 {vdd}
VDDT vdd_trim 0 {vdd}

* Trapezoidal step and pre-warped tone
* At a fixed step h the trapezoidal rule shows a tone at f as tan(pi f h)/(pi h). The source is set
* so that the network sees 60.719 GHz, as in the trim bench.
.param step_h=1.99746e-12
.param f_seen=60.719e9
.param f_src={atan(3.14159265358979*f_seen*step_h)/(3.14159265358979*step_h)}

* Power steps, 1 dB apart about detector_dbm
* A 1 dB step settled with the same 1.8 ns time constant as the start from no tone in a run at typ
* on 2026-12-24, so each later power is held 12 ns against 16 ns for the first. Each step starts on
* a whole period of the tone, so that the added sines stay in phase.
.param first_ns=16
.param step_ns=12
.param step1_time={floor(first_ns*1e-9*f_src)/f_src}
.param step2_time={floor((first_ns+step_ns)*1e-9*f_src)/f_src}
.param stop_time={step2_time+step_ns*1e-9}
.param amp_low={2*sqrt(0.1*exp(0.230258509*(detector_dbm-1)))}
.param amp_mid={2*sqrt(0.1*exp(0.230258509*detector_dbm))}
.param amp_high={2*sqrt(0.1*exp(0.230258509*(detector_dbm+1)))}

* RF ports, the tone rising by 1 dB at each step
VTX tx_src tx_step1 dc 0 ac 1 sin(0 {amp_low} {f_src})
VSTEP1 tx_step1 tx_step2 dc 0 sin(0 {amp_mid-amp_low} {f_src} {step1_time})
VSTEP2 tx_step2 0 dc 0 sin(0 {amp_high-amp_mid} {f_src} {step2_time})
RTX tx_src tx 50
RANT ant 0 50
RRX rx 0 50

* Tx mode, trim enabled, no strobe, bank at the worst choosable code
VMODE mode_src 0 {vdd}
RMODE mode_src mode 1k
VEN en_src 0 {vdd}
REN en_src trim_en 1k
RTAKEOFF take 0 1k
RPHOFF ph 0 1k
RCLKOFF clk 0 50
VBANK0 bank0_src 0 dc 0
VBANK1 bank1_src 0 dc 0
VBANK2 bank2_src 0 dc 0
VBANK3 bank3_src 0 dc 0
RBANK0 bank0_src bank0 1k
RBANK1 bank1_src bank1 1k
RBANK2 bank2_src bank2 1k
RBANK3 bank3_src bank3 1k
XLOAD cmp_load cmp vdd_trim 0 sg13g2_buf_1

XTOP tx ant rx mode clk bank0 bank1 bank2 bank3 trim_en take ph cmp vdd vdd_trim 0 pohtrimswitch
+ ltol={ltol} l4tol={l4tol}
.csparam vdd_ctl={vdd}
.csparam centre_dbm={detector_dbm}
.csparam step_h={step_h}
.csparam step1_time={step1_time}
.csparam step2_time={step2_time}
.csparam stop_time={stop_time}

* Relative tolerance is relaxed to 1e-3 so that the step limit alone sets the step. At 1e-4 the
* truncation error control cut the step to about 0.66 ps at typ (run of 2026-12-24), where the tone
* is no longer pre-warped. A 1e12 ohm shunt on every node removes the Newton cost of the extracted
* resistor bodies' floating nodes, and it left det unchanged to 1 uV in the same run.
.options method=trap reltol=1e-3 rshunt=1e12
.include $ROOT/benches/worst_code.inc
.control
* Run the three powers in one transient
setplot const
let level = vector(3)
let ends = vector(3)
let ends[0] = step1_time
let ends[1] = step2_time
let ends[2] = stop_time
save xtop.det
tran $&step_h $&stop_time 0 $&step_h

* Average det over the last 2 ns at each power
let index = 0
foreach step -1 0 1
  let pin = centre_dbm + $step
  let window_to = ends[index]
  let window_from = window_to - 2e-9
  meas tran det_avg avg v(xtop.det) from=$&window_from to=$&window_to
  let level[index] = det_avg
  echo "det at $&pin dBm: $&det_avg V"
  let index = index + 1
end

* Slope about the centre power
let slope = (level[2] - level[0]) / 2 * 1000
let det_centre = level[1] * 1000
echo "det_centre_mv = $&det_centre"
echo "slope_mv_db = $&slope"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
