Tx-mode switch device voltages at one input power held for 120 ns, run outside CI

.include $ROOT/spice/afe.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Front end in Tx mode with the trim circuitry off
XAFE tx ant rx mode bank0 bank1 bank2 bank3 trim_en take clk det hold vdd vdd_trim 0 afe ltol={ltol} l4tol={l4tol}
VDD vdd 0 dc {vdd}
VDDT vdd_trim 0 dc {vdd}
RENOFF trim_en 0 1k
RTAKEOFF take 0 1k
RCLKOFF clk 0 50
VMODE mode_src 0 dc {vdd}
RMODE mode_src mode 1k

* Bank code, set to the worst choosable code below
VBANK0 bank0_src 0 dc 0
VBANK1 bank1_src 0 dc 0
VBANK2 bank2_src 0 dc 0
VBANK3 bank3_src 0 dc 0
.csparam vdd_ctl={vdd}
RBANK0 bank0_src bank0 1k
RBANK1 bank1_src bank1 1k
RBANK2 bank2_src bank2 1k
RBANK3 bank3_src bank3 1k

* Tone at TX through 50 ohm, loads at ANT and RX
* The tone steps up through the sweep's powers below hold_pin, 15 ns each, and then stays at hold_pin
* for hold_ns. VTX carries the AC drive of the code search alone.
.param step_ns=15
.param hold_ns=120
.param read_ns=15
.param hold_pin=12
.func tone_v(pin) 2*sqrt(0.1*10^(pin/10))
VENV envelope 0 pwl(0 {tone_v(-5)}
+ {1*step_ns*1e-9} {tone_v(-5)} {(1*step_ns+0.1)*1e-9} {tone_v(4)}
+ {2*step_ns*1e-9} {tone_v(4)} {(2*step_ns+0.1)*1e-9} {tone_v(6)}
+ {3*step_ns*1e-9} {tone_v(6)} {(3*step_ns+0.1)*1e-9} {tone_v(8)}
+ {4*step_ns*1e-9} {tone_v(8)} {(4*step_ns+0.1)*1e-9} {tone_v(10)}
+ {5*step_ns*1e-9} {tone_v(10)} {(5*step_ns+0.1)*1e-9} {tone_v(hold_pin)})
BTONE tone 0 v=v(envelope)*sin(2*3.14159265358979*60e9*time)
VTX txs tone dc 0 ac 1
RTX txs tx 50
RANT ant 0 50
RRX rx 0 50

* Quadrature products of the ANT voltage for the 60 GHz amplitude
BSIN psin 0 v=v(ant)*sin(2*3.14159265358979*60e9*time)
BCOS pcos 0 v=v(ant)*cos(2*3.14159265358979*60e9*time)

* Terminal voltages of the switch devices
BM3DS m3ds 0 v=v(xafe.txn)-v(xafe.xcore.s3)
BM3GD m3gd 0 v=v(xafe.xcore.g3i)-v(xafe.txn)
BM4DS m4ds 0 v=v(xafe.rxn)-v(xafe.xcore.s4)
BM4GD m4gd 0 v=v(xafe.xcore.g4a)-v(xafe.rxn)
BBKDS bkds 0 v=v(xafe.xbank.xu3a_u)
BBKGD bkgd 0 v=v(xafe.xbank.xu3a_gi)-v(xafe.xbank.xu3a_u)

* From zero, Newton cannot cross the buffer and driver chains of a control pin that is high. The
* operating point is first solved with every control pin low and det at its clamp level, and then
* released to the levels set above.
.nodeset v(mode)=0 v(bank0)=0 v(bank1)=0 v(bank2)=0 v(bank3)=0 v(det)=0

.options method=gear reltol=1e-4
.csparam hold_start={5*step_ns*1e-9}
.csparam hold_time={hold_ns*1e-9}
.csparam read_time={read_ns*1e-9}
.include $ROOT/benches/worst_code.inc

.control
set num_threads=1

* Keep the constants where every later plot finds them
setplot const
let period = 1/60e9
let window = 8*period
* One cycle past the hold, so that the last window never ends beyond the data
let hold_end = hold_start + hold_time
let stop_time = hold_end + period
shell rm -f p1db_hold.txt

* Run the steps and the hold once
save psin pcos m3ds m3gd m4ds m4gd bkds bkgd
tran 0.25p $&stop_time 0 0.25p

* Read 8 cycles that end every read_time after the step to the held power
let to_time = hold_start + read_time
while to_time < hold_end + period/2
  let from_time = to_time - window
  let held_ns = (to_time - hold_start)*1e9

  * Mark every figure, so that a measure that finds nothing leaves the mark
  let ysin = 1e9
  let ycos = 1e9
  let m3dsmax = 1e9
  let m3dsmin = 1e9
  let m3gdmax = 1e9
  let m3gdmin = 1e9
  let m4dsmax = 1e9
  let m4dsmin = 1e9
  let m4gdmax = 1e9
  let m4gdmin = 1e9
  let bkdsmax = 1e9
  let bkdsmin = 1e9
  let bkgdmax = 1e9
  let bkgdmin = 1e9
  meas tran ysin integ v(psin) from=$&from_time to=$&to_time
  meas tran ycos integ v(pcos) from=$&from_time to=$&to_time
  meas tran m3dsmax max v(m3ds) from=$&from_time to=$&to_time
  meas tran m3dsmin min v(m3ds) from=$&from_time to=$&to_time
  meas tran m3gdmax max v(m3gd) from=$&from_time to=$&to_time
  meas tran m3gdmin min v(m3gd) from=$&from_time to=$&to_time
  meas tran m4dsmax max v(m4ds) from=$&from_time to=$&to_time
  meas tran m4dsmin min v(m4ds) from=$&from_time to=$&to_time
  meas tran m4gdmax max v(m4gd) from=$&from_time to=$&to_time
  meas tran m4gdmin min v(m4gd) from=$&from_time to=$&to_time
  meas tran bkdsmax max v(bkds) from=$&from_time to=$&to_time
  meas tran bkdsmin min v(bkds) from=$&from_time to=$&to_time
  meas tran bkgdmax max v(bkgd) from=$&from_time to=$&to_time
  meas tran bkgdmin min v(bkgd) from=$&from_time to=$&to_time
  let marks = (ysin eq 1e9) + (ycos eq 1e9) + (m3dsmax eq 1e9) + (m3dsmin eq 1e9) + (m3gdmax eq 1e9) + (m3gdmin eq 1e9)
  let marks = marks + (m4dsmax eq 1e9) + (m4dsmin eq 1e9) + (m4gdmax eq 1e9) + (m4gdmin eq 1e9)
  let marks = marks + (bkdsmax eq 1e9) + (bkdsmin eq 1e9) + (bkgdmax eq 1e9) + (bkgdmin eq 1e9)

  * Store one row for each window, or a row the post script rejects
  let aout = 2/window*sqrt(ysin^2+ycos^2)
  let m3vds = (abs(m3dsmax)+abs(m3dsmin)+abs(abs(m3dsmax)-abs(m3dsmin)))/2
  let m3vgd = (abs(m3gdmax)+abs(m3gdmin)+abs(abs(m3gdmax)-abs(m3gdmin)))/2
  let m4vds = (abs(m4dsmax)+abs(m4dsmin)+abs(abs(m4dsmax)-abs(m4dsmin)))/2
  let m4vgd = (abs(m4gdmax)+abs(m4gdmin)+abs(abs(m4gdmax)-abs(m4gdmin)))/2
  let bkvds = (abs(bkdsmax)+abs(bkdsmin)+abs(abs(bkdsmax)-abs(bkdsmin)))/2
  let bkvgd = (abs(bkgdmax)+abs(bkgdmin)+abs(abs(bkgdmax)-abs(bkgdmin)))/2
  if marks > 0
    echo "$&held_ns failed measure" >> p1db_hold.txt
  else
    echo "$&held_ns $&aout $&m3vds $&m3vgd $&m4vds $&m4vgd $&bkvds $&bkvgd" >> p1db_hold.txt
  end
  echo "held $&held_ns ns: ANT amplitude $&aout V"
  let to_time = to_time + read_time
end

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
