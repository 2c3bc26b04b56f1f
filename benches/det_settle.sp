Detector start-up after trim_en and ringing after a code step

.include $ROOT/spice/afe.sp
.include $ROOT/spice/pohtrimswitch.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code_from=7
.param code_to=8
.param enable_ns=2
.param step_ns=45

* Supplies
VDD vdd 0 {vdd}
VDDT vdd_trim 0 {vdd}

* RF ports, 0 dBm at TX from the start
VTX tx_src 0 dc 0 ac 1 sin(0 0.632456 60g)
RTX tx_src tx 50
RANT ant 0 50
RRX rx 0 50

* Tx mode, trim_en rising, track-and-hold tracking, no strobe
* clk stays low and take high, so the live input carries the hold capacitor as well for the whole run.
VMODE mode_src 0 {vdd}
RMODE mode_src mode 1k
VEN en_src 0 pwl(0 0 {enable_ns*1e-9} 0 {(enable_ns+0.1)*1e-9} {vdd})
REN en_src trim_en 1k
VTAKE take_src 0 {vdd}
RTAKE take_src take 1k
RPHOFF ph 0 1k
RCLKOFF clk 0 50

* Bank code, stepped at step_ns
VBANK0 bank0_src 0 dc 0 pwl(0 {vdd*(code_from-2*floor(code_from/2))} {step_ns*1e-9} {vdd*(code_from-2*floor(code_from/2))}
+ {(step_ns+0.1)*1e-9} {vdd*(code_to-2*floor(code_to/2))})
VBANK1 bank1_src 0 dc 0 pwl(0 {vdd*(floor(code_from/2)-2*floor(code_from/4))} {step_ns*1e-9} {vdd*(floor(code_from/2)-2*floor(code_from/4))}
+ {(step_ns+0.1)*1e-9} {vdd*(floor(code_to/2)-2*floor(code_to/4))})
VBANK2 bank2_src 0 dc 0 pwl(0 {vdd*(floor(code_from/4)-2*floor(code_from/8))} {step_ns*1e-9} {vdd*(floor(code_from/4)-2*floor(code_from/8))}
+ {(step_ns+0.1)*1e-9} {vdd*(floor(code_to/4)-2*floor(code_to/8))})
VBANK3 bank3_src 0 dc 0 pwl(0 {vdd*floor(code_from/8)} {step_ns*1e-9} {vdd*floor(code_from/8)}
+ {(step_ns+0.1)*1e-9} {vdd*floor(code_to/8)})
RBANK0 bank0_src bank0 1k
RBANK1 bank1_src bank1 1k
RBANK2 bank2_src bank2 1k
RBANK3 bank3_src bank3 1k
XLOAD cmp_load cmp vdd_trim 0 sg13g2_buf_1

XTOP tx ant rx mode clk bank0 bank1 bank2 bank3 trim_en take ph cmp vdd vdd_trim 0 pohtrimswitch
+ ltol={ltol} l4tol={l4tol}
.csparam vdd_ctl={vdd}

.options method=gear maxord=2
.control
define bitlevel(number, place, supply) supply*(floor(number/2^place) - 2*floor(number/2^(place+1)))

* Find the adjacent codes with the largest change of power at ANT
setplot const
let power = vector(16)
let code = 0
while code < 16
  let level0 = bitlevel(code, 0, vdd_ctl)
  let level1 = bitlevel(code, 1, vdd_ctl)
  let level2 = bitlevel(code, 2, vdd_ctl)
  let level3 = bitlevel(code, 3, vdd_ctl)
  alter VBANK0 dc = $&level0
  alter VBANK1 dc = $&level1
  alter VBANK2 dc = $&level2
  alter VBANK3 dc = $&level3
  ac lin 1 60e9 60e9
  let power[code] = mag(v(ant))^2
  let code = code + 1
end
let largest = -1
let lower = 0
let code = 0
while code < 15
  if abs(power[code+1] - power[code]) > largest
    let largest = abs(power[code+1] - power[code])
    let lower = code
  end
  let code = code + 1
end
let upper = lower + 1
let change_db = 10*log10(power[upper]/power[lower])
echo "code step $&lower to $&upper, ANT power change $&change_db dB"
alterparam code_from = $&lower
alterparam code_to = $&upper
reset

* Enable at 2 ns, first strobe 30 ns later, code step at 45 ns
save xtop.det
tran 1p 65n 0 1p
let strobe = 2e-9 + 30e-9
meas tran det_strobe find v(xtop.det) at=$&strobe
meas tran start_late1 avg v(xtop.det) from=38n to=41.5n
meas tran start_late2 avg v(xtop.det) from=41.5n to=45n
meas tran step_late1 avg v(xtop.det) from=58n to=61.5n
meas tran step_late2 avg v(xtop.det) from=61.5n to=65n
meas tran after_max max v(xtop.det) from=45n to=65n
meas tran after_min min v(xtop.det) from=45n to=65n

* Figures
let startup_err_mv = (det_strobe - start_late2)*1000
let start_drift_mv = (start_late2 - start_late1)*1000
let step_mv = (step_late2 - start_late2)*1000
let step_drift_mv = (step_late2 - step_late1)*1000
if step_mv > 0
  let ring_mv = (after_max - step_late2)*1000
else
  let ring_mv = (step_late2 - after_min)*1000
end
if step_mv > 0
  let kick_mv = (start_late2 - after_min)*1000
else
  let kick_mv = (after_max - start_late2)*1000
end
let det_final_mv = start_late2*1000
echo "det_final_mv = $&det_final_mv"
echo "start_drift_mv = $&start_drift_mv"
echo "startup_err_mv = $&startup_err_mv"
echo "step_mv = $&step_mv"
echo "step_drift_mv = $&step_drift_mv"
echo "ring_mv = $&ring_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
