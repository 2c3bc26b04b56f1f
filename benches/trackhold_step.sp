Track-and-hold designed step, held minus live level at the strobe 10 ns after the hold edge

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sacomp.sp

* Supplies
VDD vdd 0 {vdd}

* Live level of code 0 at typ through the follower's output resistance
* The follower carries the sink's 100 uA in weak inversion, about 3 mS, so 330 ohm stands for it.
VLIVE live_src 0 0.4135
RFOL live_src det 330

* Tester clock through 50 ohm with 100 ps edges, hold edge at 22.5 ns
VCK cks 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
RCK cks clk 50

* Logic outputs through 200 ohm with 150 ps edges, 372 ps after the clock edge
* take opens at 2.872 ns and closes after the hold edge, two track windows before it.
VTEN tens 0 pwl(0 0 0.1n 0 0.25n {vdd})
RTEN tens trim_en 200
VTAKE takes 0 pwl(0 0 2.872n 0 3.022n {vdd} 22.872n {vdd} 23.022n 0)
RTAKE takes take 200

* Buffers of afe and the comparator clock held low, as at code 0's hold edge
XBUFEN en trim_en vdd 0 sg13g2_buf_1
XBUFTK take_buf take vdd 0 sg13g2_buf_1
XPRE pre_buf en vdd 0 sg13g2_inv_1
XCMPEN cmp_en trim_en vdd 0 sg13g2_buf_1
VSTB strobe 0 0

* Block under test, held level starting at the live level
XTH det hold take_buf clk pre_buf vdd 0 trackhold
XCMP det hold strobe cmp_en cmp cmp_b vdd 0 sacomp
XLOAD cmp_load cmp vdd 0 sg13g2_buf_1
.ic v(hold)=0.4135

.control
set num_threads=1
save v(hold) v(det)
tran 2p 32.5n

* Held minus live level where the next strobe reads it
meas tran held avg v(hold) from=32.3n to=32.5n
meas tran live avg v(det) from=32.3n to=32.5n
meas tran before avg v(hold) from=22.3n to=22.5n
let step_mv = (held - live)*1000
let track_err_mv = (before - live)*1000
echo "step_mv = $&step_mv"
echo "track_err_mv = $&track_err_mv"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
