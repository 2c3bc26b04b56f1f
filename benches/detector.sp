Detector slope at 0 dBm into TX

.include $ROOT/spice/afe.sp
.include $ROOT/spice/pohtrimswitch.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies
VDD vdd 0 {vdd}
VDDT vdd_trim 0 {vdd}

* RF ports
VTX tx_src 0 dc 0 ac 1 sin(0 0.632456 60g)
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

.options method=gear maxord=2
.include $ROOT/benches/worst_code.inc
.control
* Three input powers, 1 dB apart about detector_dbm
setplot const
let level = vector(3)
let index = 0
foreach step -1 0 1
  let pin = centre_dbm + $step
  let amp = 2*sqrt(0.1*exp(0.230258509*pin))
  set amp = "$&amp"
  alter @VTX[sin] = [ 0 $amp 60e9 ]
  tran 0.5p 16n 12n 0.5p
  meas tran det_avg avg v(xtop.det) from=14n to=16n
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
