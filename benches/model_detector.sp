* Detector transfer for the model: output against the tone amplitude at antn

.param amplitude=0.24

* Supplies
VDD vdd 0 {vdd}
VEN en 0 {vdd}

* Tone and time step
* Trapezoidal steps of a fixed length h show a tone at f as one at tan(pi f h)/(pi h). The source is
* pre-warped so that 1 ps steps show the detector 60.05 GHz, as 0.25 ps steps showed it a 60 GHz tone.
.param tone_step=1p
.param tone_seen=60.045g
.param half_turn=3.141592653589793
.param tone_source={atan(half_turn*tone_seen*tone_step)/(half_turn*tone_step)}
.csparam step_ctl={tone_step}

* ANT node driven through 25 ohm
VRF rfa 0 sin(0 {amplitude} {tone_source})
RRF rfa antn 25
CANT antn 0 20f

* Detector, loaded by its hold stage
XDET antn det en vdd 0 envdet
CDET det 0 1p

.control
* Five amplitudes over the range that 0 dBm at TX gives at antn across the codes and inductor tolerances
shell rm -f model_detector.txt
foreach level 0.20 0.225 0.25 0.275 0.30
  alterparam amplitude=$level
  reset
  tran 1p 20n 0 $&step_ctl
  meas tran det_level avg v(det) from=18n to=20n
  meas tran antn_pp pp v(antn) from=19n to=20n
  let antn_peak = antn_pp / 2
  echo "$&antn_peak $&det_level" >> model_detector.txt
  echo "amplitude $level: antn $&antn_peak V, detector $&det_level V"
end
.endc
