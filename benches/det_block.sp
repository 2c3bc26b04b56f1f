Envelope detector levels, slope, settling and supply current

.param vpk0=0.28
.param dbm=0
.param dbstep=0.5
.param enable=1

* Supplies
VDD vdd 0 {vdd}
VEN ens 0 {enable*vdd}
REN ens en 1k

* ANT node driven through 25 ohm, amplitude stepped at 25 ns and back at 55 ns
VRF rfs 0 sin(0 {vpk0*pwr(10, dbm/20)} 60g)
VGAIN gain 0 pwl(0 1 25n 1 25.1n {pwr(10, dbstep/20)} 55n {pwr(10, dbstep/20)} 55.1n 1)
ERF rfa 0 vol='v(rfs)*v(gain)'
RRF rfa antn 25
CANT antn 0 20f

* Detector, loaded as in the trim chain
XDUT antn det en vdd 0 envdet
CLOAD det 0 1p

.control
set num_threads=1
* Levels at -1 and +1 dBm
alterparam dbstep=0
alterparam dbm=-1
reset
tran 0.25p 20n 0 0.25p
meas tran det_low avg v(det) from=18n to=20n
set det_low_v = $&det_low
alterparam dbm=1
reset
tran 0.25p 20n 0 0.25p
meas tran det_high avg v(det) from=18n to=20n
set det_high_v = $&det_high

* 0 dBm with a 0.5 dB step up and back
alterparam dbm=0
alterparam dbstep=0.5
reset
tran 0.25p 85n 0 0.25p
meas tran det_0 avg v(det) from=23n to=25n
meas tran det_up10 avg v(det) from=34.9n to=35.1n
meas tran det_upfinal avg v(det) from=53n to=55n
meas tran det_down10 avg v(det) from=64.9n to=65.1n
meas tran det_downfinal avg v(det) from=83n to=85n
meas tran ripple pp v(det) from=24n to=25n
meas tran idd_on avg i(VDD) from=23n to=25n
set det_0_v = $&det_0
set up_err_v = "$&det_up10 - $&det_upfinal"
set down_err_v = "$&det_down10 - $&det_downfinal"
set ripple_v = $&ripple
set idd_on_v = $&idd_on

* Disabled
alterparam enable=0
reset
tran 1p 5n 0 1p
meas tran idd_off avg i(VDD) from=4n to=5n

* Figures
let det_m1dbm_mv = $det_low_v*1000
let det_0dbm_mv = $det_0_v*1000
let det_p1dbm_mv = $det_high_v*1000
let slope_mv_db = ($det_high_v - $det_low_v)*1000/2
let settle_up_mv = ($up_err_v)*1000
let settle_down_mv = ($down_err_v)*1000
let ripple_mv = $ripple_v*1000
let idd_on_ua = -$idd_on_v*1e6
let idd_off_ua = -idd_off*1e6
echo "det_m1dbm_mv = $&det_m1dbm_mv"
echo "det_0dbm_mv = $&det_0dbm_mv"
echo "det_p1dbm_mv = $&det_p1dbm_mv"
echo "slope_mv_db = $&slope_mv_db"
echo "settle_up_mv = $&settle_up_mv"
echo "settle_down_mv = $&settle_down_mv"
echo "ripple_mv = $&ripple_mv"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
