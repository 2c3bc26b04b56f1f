Tx-mode input P1dB at 60 GHz and peak switch device voltages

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
VTX txs 0 dc 0 ac 1 sin(0 0.1 60g)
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
.include $ROOT/benches/worst_code.inc

.control
set num_threads=1

* Keep the constants where every later plot finds them
setplot const
let period = 1/60e9
let tstop = 40*period
let tstart = 32*period
set tstop = "$&tstop"
set tstart = "$&tstart"
shell rm -f p1db_steps.txt

foreach pin -5 -2 1 4 6 8 10 12 14 16 18 20 22 24 26
  * Set the available power
  let amp = 2*sqrt(0.1*exp(0.230258509*$pin))
  set amp = "$&amp"
  alter @VTX[sin] = [ 0 $amp 60e9 ]

  * Run 40 cycles and measure the last 8
  tran 0.25p $tstop 0 0.25p
  meas tran ysin integ v(psin) from=$tstart to=$tstop
  meas tran ycos integ v(pcos) from=$tstart to=$tstop
  meas tran m3dsmax max v(m3ds) from=$tstart to=$tstop
  meas tran m3dsmin min v(m3ds) from=$tstart to=$tstop
  meas tran m3gdmax max v(m3gd) from=$tstart to=$tstop
  meas tran m3gdmin min v(m3gd) from=$tstart to=$tstop
  meas tran m4dsmax max v(m4ds) from=$tstart to=$tstop
  meas tran m4dsmin min v(m4ds) from=$tstart to=$tstop
  meas tran m4gdmax max v(m4gd) from=$tstart to=$tstop
  meas tran m4gdmin min v(m4gd) from=$tstart to=$tstop
  meas tran bkdsmax max v(bkds) from=$tstart to=$tstop
  meas tran bkdsmin min v(bkds) from=$tstart to=$tstop
  meas tran bkgdmax max v(bkgd) from=$tstart to=$tstop
  meas tran bkgdmin min v(bkgd) from=$tstart to=$tstop

  * Store one row per step for the post script
  let window = 8*period
  let aout = 2/window*sqrt(ysin^2+ycos^2)
  let m3vds = (abs(m3dsmax)+abs(m3dsmin)+abs(abs(m3dsmax)-abs(m3dsmin)))/2
  let m3vgd = (abs(m3gdmax)+abs(m3gdmin)+abs(abs(m3gdmax)-abs(m3gdmin)))/2
  let m4vds = (abs(m4dsmax)+abs(m4dsmin)+abs(abs(m4dsmax)-abs(m4dsmin)))/2
  let m4vgd = (abs(m4gdmax)+abs(m4gdmin)+abs(abs(m4gdmax)-abs(m4gdmin)))/2
  let bkvds = (abs(bkdsmax)+abs(bkdsmin)+abs(abs(bkdsmax)-abs(bkdsmin)))/2
  let bkvgd = (abs(bkgdmax)+abs(bkgdmin)+abs(abs(bkgdmax)-abs(bkgdmin)))/2
  echo "$pin $&aout $&m3vds $&m3vgd $&m4vds $&m4vgd $&bkvds $&bkvgd" >> p1db_steps.txt
  echo "step $pin dBm: ANT amplitude $&aout V"
end

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
