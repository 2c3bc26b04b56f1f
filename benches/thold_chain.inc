* Detector, track-and-hold and comparator through the first search slots

* The including deck sets shift, the hold edge against the comparator clock. Times are those of
* the whole-circuit trim run less 10 ns: trim_en rises at 1.6 ns, the fused code sits on the bank
* until code 0 is applied at 22.5 ns, code 0 is strobed at 32.5 ns and held at 42.5 ns, and code 1
* is strobed at 52.5 ns.

.include $ROOT/benches/thold_drive.inc

* Shunt every node with 1e12 ohm
* The extracted detector ties each resistor body's capacitance to ground through 1e15 ohm only, and
* those nodes slow the run. 1e12 ohm removes that cost and moves the held level by under 1 uV a slot.
.options rshunt=1e12

* Supplies
VDD vdd 0 {vdd}

* Tone and time step
* Trapezoidal steps of a fixed length h show a tone at f as one at tan(pi f h)/(pi h). The sources
* are pre-warped so that 1 ps steps show the detector 60.18 GHz, as 0.5 ps steps showed it a 60 GHz
* tone, at half the time points.
.param tone_step=1p
.param tone_seen=60.178g
.param half_turn=3.141592653589793
.param tone_source={atan(half_turn*tone_seen*tone_step)/(half_turn*tone_step)}
.param code0_phase={360*(tone_source*22.5n - floor(tone_source*22.5n))}
.csparam step_ctl={tone_step}

* ANT node, 60 GHz through 25 ohm
* The amplitudes give the live levels of the fused code and of code 0 in the whole-circuit trim
* run at typ. The second source starts in the phase of the first, so the tone keeps its phase.
VRF rfa rfb sin(0 {ant_amp_fuse} {tone_source})
VRF0 rfb 0 sin(0 {ant_amp - ant_amp_fuse} {tone_source} 22.5n 0 {code0_phase})
RRF rfa antn 25
CANT antn 0 20f

* Tester clock through 50 ohm with 100 ps edges
VCK cks 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
RCK cks clk 50
VCKH ckhs 0 pulse(0 {vdd} {2.5n + shift} 100p 100p 4.9n 10n)
RCKH ckhs clkhold 50

* Logic outputs, 372 ps after the clock edge with 150 ps edges, through 200 ohm
* take opens half a cycle before code 0 is applied and closes at code 0's hold edge.
VTEN tens 0 pwl(0 0 1.57n 0 1.72n {vdd})
RTEN tens trim_en 200
VTAKE takes 0 pwl(0 0 17.872n 0 18.022n {vdd} 42.872n {vdd} 43.022n 0)
RTAKE takes take 200
VPH phs 0 pwl(0 0 27.872n 0 28.022n {vdd} 37.872n {vdd} 38.022n 0 47.872n 0 48.022n {vdd}
+ 57.872n {vdd} 58.022n 0)
RPH phs ph 200

* Buffers and gates of afe and the top level
XBUFEN en trim_en vdd 0 sg13g2_buf_1
XBUFTK take_buf take vdd 0 sg13g2_buf_1
XPRE pre_buf en vdd 0 sg13g2_inv_1
XSTROBE strobe clk ph vdd 0 sg13g2_and2_1
XCMPEN cmp_en trim_en vdd 0 sg13g2_buf_1

* Chain under test, the comparator loaded by a logic input
XDET antn det en vdd 0 envdet
XTH det hold take_buf clkhold pre_buf vdd 0 trackhold
XCMP det hold strobe cmp_en cmp cmp_b vdd 0 sacomp
XLOAD cmp_load cmp vdd 0 sg13g2_buf_1
