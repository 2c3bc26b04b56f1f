Detector transfer from -6 to +6 dBm into TX

.include $ROOT/spice/afe.sp
.include $ROOT/spice/pohtrimswitch.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies
VDD vdd 0 {vdd}
VDDT vdd_trim 0 {vdd}

* RF ports, detector_dbm available at TX
VTX tx_src 0 dc 0 ac 1 sin(0 {2*sqrt(0.1*pwr(10, detector_dbm/10))} 60g)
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

* Detector copies on antn, scaled in 1 dB steps, loaded as in the trim chain
* A transient of the whole macro costs about 150 CPU seconds a power, so the power is stepped on
* copies of the detector instead. The front end stays linear to 0.02 dB up to 6 dBm (p1db bench),
* so a scaled antn stands for a stepped TX power, and one transient serves all 13 steps.
EANT_M6 ant_m6 0 xtop.xafe.antn 0 {pwr(10, -6/20)}
XDET_M6 ant_m6 det_m6 vdd_trim vdd_trim 0 envdet
CDET_M6 det_m6 0 1p
EANT_M5 ant_m5 0 xtop.xafe.antn 0 {pwr(10, -5/20)}
XDET_M5 ant_m5 det_m5 vdd_trim vdd_trim 0 envdet
CDET_M5 det_m5 0 1p
EANT_M4 ant_m4 0 xtop.xafe.antn 0 {pwr(10, -4/20)}
XDET_M4 ant_m4 det_m4 vdd_trim vdd_trim 0 envdet
CDET_M4 det_m4 0 1p
EANT_M3 ant_m3 0 xtop.xafe.antn 0 {pwr(10, -3/20)}
XDET_M3 ant_m3 det_m3 vdd_trim vdd_trim 0 envdet
CDET_M3 det_m3 0 1p
EANT_M2 ant_m2 0 xtop.xafe.antn 0 {pwr(10, -2/20)}
XDET_M2 ant_m2 det_m2 vdd_trim vdd_trim 0 envdet
CDET_M2 det_m2 0 1p
EANT_M1 ant_m1 0 xtop.xafe.antn 0 {pwr(10, -1/20)}
XDET_M1 ant_m1 det_m1 vdd_trim vdd_trim 0 envdet
CDET_M1 det_m1 0 1p
EANT_0 ant_0 0 xtop.xafe.antn 0 {pwr(10, 0/20)}
XDET_0 ant_0 det_0 vdd_trim vdd_trim 0 envdet
CDET_0 det_0 0 1p
EANT_P1 ant_p1 0 xtop.xafe.antn 0 {pwr(10, 1/20)}
XDET_P1 ant_p1 det_p1 vdd_trim vdd_trim 0 envdet
CDET_P1 det_p1 0 1p
EANT_P2 ant_p2 0 xtop.xafe.antn 0 {pwr(10, 2/20)}
XDET_P2 ant_p2 det_p2 vdd_trim vdd_trim 0 envdet
CDET_P2 det_p2 0 1p
EANT_P3 ant_p3 0 xtop.xafe.antn 0 {pwr(10, 3/20)}
XDET_P3 ant_p3 det_p3 vdd_trim vdd_trim 0 envdet
CDET_P3 det_p3 0 1p
EANT_P4 ant_p4 0 xtop.xafe.antn 0 {pwr(10, 4/20)}
XDET_P4 ant_p4 det_p4 vdd_trim vdd_trim 0 envdet
CDET_P4 det_p4 0 1p
EANT_P5 ant_p5 0 xtop.xafe.antn 0 {pwr(10, 5/20)}
XDET_P5 ant_p5 det_p5 vdd_trim vdd_trim 0 envdet
CDET_P5 det_p5 0 1p
EANT_P6 ant_p6 0 xtop.xafe.antn 0 {pwr(10, 6/20)}
XDET_P6 ant_p6 det_p6 vdd_trim vdd_trim 0 envdet
CDET_P6 det_p6 0 1p

.options method=gear maxord=2
.include $ROOT/benches/worst_code.inc
.control
set num_threads=1
setplot const
tran 0.5p 16n 12n 0.5p

* Write one line a power step
shell rm -f detector_transfer.txt
echo "# pin_dbm det_v ant_rms_v" > detector_transfer.txt
meas tran ant_rms rms v(ant) from=14n to=16n
let index = 0
foreach name m6 m5 m4 m3 m2 m1 0 p1 p2 p3 p4 p5 p6
  let step = index - 6
  let pin = centre_dbm + step
  let ant_step = ant_rms*exp(0.115129255*step)
  meas tran det_avg avg v(det_$name) from=14n to=16n
  echo "$&pin $&det_avg $&ant_step" >> detector_transfer.txt
  echo "det at $&pin dBm: $&det_avg V"
  let index = index + 1
end

* The macro's own detector, against the copy at the centre power
meas tran det_macro avg v(xtop.det) from=14n to=16n
echo "macro det at $&centre_dbm dBm: $&det_macro V"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
