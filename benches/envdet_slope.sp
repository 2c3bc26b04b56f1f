Envelope detector slope about 0 dBm into TX

* Supplies
VDD vdd 0 {vdd}

* Enable from the logic, 150 ps edge through 200 ohm
VEN en_src 0 pwl(0 0 0.2n 0 0.35n {vdd})
REN en_src en 200

* Tone at antn
* 0 dBm into TX less the extracted core's Tx loss of about 2 dB leaves 0.25 V peak across the antenna's
* 50 ohm. The antenna and the matched Tx path in parallel drive ANT from 25 ohm, and L4 resonates out
* the node's capacitance at 60 GHz, so the source is that amplitude behind 25 ohm alone.
.param tx_loss_db=2
.param amp_0dbm={sqrt(2*50*1e-3)*pwr(10, -tx_loss_db/20)}
.param amp_low={amp_0dbm*pwr(10, -1/20)}
.param amp_high={amp_0dbm*pwr(10, 1/20)}

* Power from -1 to +1 dBm at 24 ns
* The detector needs about 20 ns from its enable edge to settle within 1 mV, and 12 ns after a
* 2 dB step to settle within 0.1 mV. The step starts on a whole period of the tone, so that the two
* sines stay in phase.
.param tone=60g
.param step_time={floor(24n*tone)/tone}
.param stop_time={step_time + 12n}
VRF rf_step rf_low sin(0 {amp_low} {tone})
VSTEP rf_low 0 sin(0 {amp_high - amp_low} {tone} {step_time})
RRF rf_step antn 25
.csparam step_time={step_time}
.csparam stop_time={stop_time}

* Detector under test
* det carries the track-and-hold's live input and the comparator, 1.21 pF at typ with the switch open.
XDUT antn det en vdd 0 envdet
CLOAD det 0 1.21p

.control
set num_threads=1
save v(det)

* Run fixed 1 ps steps
* The detector is broadband, so the 1.2% that trapezoidal steps warp the tone by is left in. Steps of
* 0.5 ps moved the slope by 0.03 mV/dB on the extracted detector (typ and fast_hot, 2026-12-25).
tran 1p $&stop_time 0 1p

* Levels over the last 2 ns at each power
let low_from = step_time - 2e-9
let high_from = stop_time - 2e-9
meas tran det_low avg v(det) from=$&low_from to=$&step_time
meas tran det_high avg v(det) from=$&high_from to=$&stop_time

* Figures
let det_m1dbm_mv = det_low*1000
let det_p1dbm_mv = det_high*1000
let slope_mv_db = (det_high - det_low)*1000/2
echo "det_m1dbm_mv = $&det_m1dbm_mv"
echo "det_p1dbm_mv = $&det_p1dbm_mv"
echo "slope_mv_db = $&slope_mv_db"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
