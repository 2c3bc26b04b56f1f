Detector error at the instant the search reads it, after the fuse step to code 0 and after two carries

.include $ROOT/spice/afe.sp
.include $ROOT/spice/pohtrimswitch.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Code sequence from the fuse step on
* Stage 0 is the fuse code, held until the search loads code 0. The odd stages are measured and last
* measure_ns, code 0's stage first_extra_ns longer, because code 0 is read at its hold edge. The even
* stages only set up the next step and last setup_ns.
.param code_s0=15
.param code_s1=0
.param code_s2=3
.param code_s3=4
.param code_s4=7
.param code_s5=8
.param enable_ns=2
.param fuse_step_ns=22
.param measure_ns=20
.param first_extra_ns=10
.param hold_edge_ns=20
.param strobe_ns=10
.param setup_ns=10
.func bit(code, place) floor(code/2^place) - 2*floor(code/2^(place+1))
.func stage_ns(stage) fuse_step_ns + min(1, stage-1)*first_extra_ns + floor((stage-1)/2)*(measure_ns+setup_ns) + (stage-1-2*floor((stage-1)/2))*measure_ns
.func stage_start(stage) stage_ns(stage)*1e-9
.func stage_edge(stage) (stage_ns(stage) + 0.1)*1e-9

* Supplies
VDD vdd 0 {vdd}
VDDT vdd_trim 0 {vdd}

* Trapezoidal step and pre-warped tone
* At a fixed step h the trapezoidal rule shows a tone at f as tan(pi f h)/(pi h). The source is set
* so that the network sees 60.719 GHz, as in the trim bench.
.param step_h=1.99746e-12
.param f_seen=60.719e9
.param f_src={atan(3.14159265358979*f_seen*step_h)/(3.14159265358979*step_h)}

* RF ports, 0 dBm at TX from the start
VTX tx_src 0 dc 0 sin(0 0.632456 {f_src})
RTX tx_src tx 50
RANT ant 0 50
RRX rx 0 50

* Tx mode, trim_en rising, no strobe
* clk stays low, so take alone sets the track window. As in the search, take rises 5 ns before code 0
* reaches the bank and falls at code 0's hold edge, so the live input carries the hold capacitor while
* code 0 settles and only its twin at every later code.
VMODE mode_src 0 {vdd}
RMODE mode_src mode 1k
VEN en_src 0 pwl(0 0 {enable_ns*1e-9} 0 {(enable_ns+0.1)*1e-9} {vdd})
REN en_src trim_en 1k
VTAKE take_src 0 pwl(0 0 {(fuse_step_ns-5)*1e-9} 0 {(fuse_step_ns-4.9)*1e-9} {vdd}
+ {(fuse_step_ns+hold_edge_ns)*1e-9} {vdd} {(fuse_step_ns+hold_edge_ns+0.1)*1e-9} 0)
RTAKE take_src take 1k
RPHOFF ph 0 1k
RCLKOFF clk 0 50

* Bank code, one bit a source
* The search loads code 0 two clock cycles after trim_en and holds it two cycles later, and every
* later code is strobed one cycle after it reaches the bank. Code 0's strobe decides nothing, so code 0
* is read at its hold edge.
VBANK0 bank0_src 0 pwl(0 {vdd*bit(code_s0,0)}
+ {stage_start(1)} {vdd*bit(code_s0,0)} {stage_edge(1)} {vdd*bit(code_s1,0)}
+ {stage_start(2)} {vdd*bit(code_s1,0)} {stage_edge(2)} {vdd*bit(code_s2,0)}
+ {stage_start(3)} {vdd*bit(code_s2,0)} {stage_edge(3)} {vdd*bit(code_s3,0)}
+ {stage_start(4)} {vdd*bit(code_s3,0)} {stage_edge(4)} {vdd*bit(code_s4,0)}
+ {stage_start(5)} {vdd*bit(code_s4,0)} {stage_edge(5)} {vdd*bit(code_s5,0)})
VBANK1 bank1_src 0 pwl(0 {vdd*bit(code_s0,1)}
+ {stage_start(1)} {vdd*bit(code_s0,1)} {stage_edge(1)} {vdd*bit(code_s1,1)}
+ {stage_start(2)} {vdd*bit(code_s1,1)} {stage_edge(2)} {vdd*bit(code_s2,1)}
+ {stage_start(3)} {vdd*bit(code_s2,1)} {stage_edge(3)} {vdd*bit(code_s3,1)}
+ {stage_start(4)} {vdd*bit(code_s3,1)} {stage_edge(4)} {vdd*bit(code_s4,1)}
+ {stage_start(5)} {vdd*bit(code_s4,1)} {stage_edge(5)} {vdd*bit(code_s5,1)})
VBANK2 bank2_src 0 pwl(0 {vdd*bit(code_s0,2)}
+ {stage_start(1)} {vdd*bit(code_s0,2)} {stage_edge(1)} {vdd*bit(code_s1,2)}
+ {stage_start(2)} {vdd*bit(code_s1,2)} {stage_edge(2)} {vdd*bit(code_s2,2)}
+ {stage_start(3)} {vdd*bit(code_s2,2)} {stage_edge(3)} {vdd*bit(code_s3,2)}
+ {stage_start(4)} {vdd*bit(code_s3,2)} {stage_edge(4)} {vdd*bit(code_s4,2)}
+ {stage_start(5)} {vdd*bit(code_s4,2)} {stage_edge(5)} {vdd*bit(code_s5,2)})
VBANK3 bank3_src 0 pwl(0 {vdd*bit(code_s0,3)}
+ {stage_start(1)} {vdd*bit(code_s0,3)} {stage_edge(1)} {vdd*bit(code_s1,3)}
+ {stage_start(2)} {vdd*bit(code_s1,3)} {stage_edge(2)} {vdd*bit(code_s2,3)}
+ {stage_start(3)} {vdd*bit(code_s2,3)} {stage_edge(3)} {vdd*bit(code_s3,3)}
+ {stage_start(4)} {vdd*bit(code_s3,3)} {stage_edge(4)} {vdd*bit(code_s4,3)}
+ {stage_start(5)} {vdd*bit(code_s4,3)} {stage_edge(5)} {vdd*bit(code_s5,3)})
RBANK0 bank0_src bank0 1k
RBANK1 bank1_src bank1 1k
RBANK2 bank2_src bank2 1k
RBANK3 bank3_src bank3 1k
XLOAD cmp_load cmp vdd_trim 0 sg13g2_buf_1

XTOP tx ant rx mode clk bank0 bank1 bank2 bank3 trim_en take ph cmp vdd vdd_trim 0 pohtrimswitch
+ ltol={ltol} l4tol={l4tol}

.csparam fuse_time={fuse_step_ns*1e-9}
.csparam measure_time={measure_ns*1e-9}
.csparam first_extra={first_extra_ns*1e-9}
.csparam hold_edge={hold_edge_ns*1e-9}
.csparam strobe_delay={strobe_ns*1e-9}
.csparam setup_time={setup_ns*1e-9}
.csparam step_h={step_h}

* Relative tolerance is relaxed to 1e-3 so that the step limit alone sets the step. Steps of 2.5 and
* 3 ps were split by the truncation error control and moved the carry and startup errors.
.options method=trap reltol=1e-3 rshunt=1e12
.control
* Run the sequence once, reading det alone
setplot const
save xtop.det
let stop_time = fuse_time + first_extra + 2*(measure_time + setup_time) + measure_time
tran $&step_h $&stop_time 0 $&step_h

* Error at code 0's hold edge and at each carry's strobe, against the last 2 ns of its stage
* Code 0 is read just before take falls, because the switch's opening kicks the live input.
let worst_abs = -1
let failed = 0
foreach stage 1 3 5
  if $stage = 1
    let change = fuse_time
    let strobe = change + hold_edge - 0.05e-9
    let stage_end = change + measure_time + first_extra
  else
    let change = fuse_time + first_extra + ($stage - 1)/2*(measure_time + setup_time)
    let strobe = change + strobe_delay
    let stage_end = change + measure_time
  end
  let late_from = stage_end - 4e-9
  let late_mid = stage_end - 2e-9
  let late_to = stage_end
  let det_strobe = -1
  let det_late = -1
  let det_early = -1
  meas tran det_strobe find v(xtop.det) at=$&strobe
  meas tran det_early avg v(xtop.det) from=$&late_from to=$&late_mid
  meas tran det_late avg v(xtop.det) from=$&late_mid to=$&late_to
  if (det_strobe <= 0) | (det_late <= 0) | (det_early <= 0)
    echo "stage $stage: a measure found no value"
    let failed = 1
  end
  let error_mv = (det_strobe - det_late)*1000
  let drift_mv = (det_late - det_early)*1000
  echo "stage $stage: det $&det_late V settled, error $&error_mv mV where it is read, drift $&drift_mv mV between its last two 2 ns windows"
  if abs(error_mv) > worst_abs
    let worst_abs = abs(error_mv)
  end
  if $stage = 1
    let startup_err_mv = error_mv
    let det_final_mv = det_late*1000
  end
  if $stage = 3
    let carry3_err_mv = error_mv
  end
  if $stage = 5
    let carry7_err_mv = error_mv
  end
end

* Figures, none printed if a measure failed
if failed = 0
  let ring_mv = worst_abs
  echo "det_final_mv = $&det_final_mv"
  echo "startup_err_mv = $&startup_err_mv"
  echo "carry3_err_mv = $&carry3_err_mv"
  echo "carry7_err_mv = $&carry7_err_mv"
  echo "ring_mv = $&ring_mv"
end

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
