Held level over a search: droop at a steady live level and the pull of a moving one

* The held level should move only by the designed step. Two things can move it afterwards:
* leakage and charge kicked in at each strobe, which accumulate (droop), and capacitance from
* the hold node to nodes that follow the live level, which is undone when the live level returns
* (pull). The comparator's first-stage tail follows the common level of its inputs, so the gate
* capacitance of its held-side device pulls the held level after the live one.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param live0=0.4
.param rf=1

* Supplies
VDD vdd 0 {vdd}
VEN ens 0 {vdd}
REN ens en 1k

* Detector alone at 0 dBm into TX, 60 GHz through 25 ohm, for the live level at this corner
VRF rfa 0 sin(0 {0.28*rf} 60g)
RRF rfa antn 25
CANT antn 0 20f
XDET antn det_rf en vdd 0 envdet

* Live level as a source, through 500 ohm, an estimate of the follower's output resistance
* Slots of 20 ns from 20 ns: code 0 is taken in the slot that ends at 40 ns, the live level then
* stays for sixteen slots, falls by 10 mV at each of the next three, and returns for two.
VLIVE lives 0 pwl(0 {live0} 360n {live0} 360.2n {live0-0.01} 380n {live0-0.01} 380.2n {live0-0.02}
+ 400n {live0-0.02} 400.2n {live0-0.03} 420n {live0-0.03} 420.2n {live0})
RLIVE lives det 500

* Slot clock, ph, take and preset from the logic, 50 ps edges through 200 ohm
* The comparator strobes in the middle of every slot; take is high only in the slot of code 0.
VCK cks 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
RCK cks clk 200
VPH phs 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
RPH phs ph 200
VTAKE takes 0 pwl(0 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0)
RTAKE takes take 200
VPRE pres 0 pwl(0 {vdd} 29n {vdd} 29.05n 0)
RPRE pres pre 200

* Chain under test, fed by the source
XTH det hold take clk pre vdd 0 trackhold
XAND cmpclk clk ph vdd 0 sg13g2_and2_1
XCMP det hold cmpclk en out outb vdd 0 sacomp

.control
set num_threads=1

* Live level of the detector, 30 ns after enable
save v(det_rf)
tran 0.5p 30n 0 0.5p
meas tran live_rf avg v(det_rf) from=29n to=30n
let level = live_rf
let live_mv = live_rf*1000
echo "live_mv = $&live_mv"

* Search with the detector's level and no tone
alterparam live0 = $&level
alterparam rf = 0
reset
save v(det) v(hold)
tran 10p 460n 0 10p

* Read both levels over the last 2 ns of a slot, with the comparator in reset
* held0 is read one slot after the hold edge, and held15 fifteen slots after that.
meas tran held0 avg v(hold) from=58n to=60n
meas tran held15 avg v(hold) from=358n to=360n
meas tran live15 avg v(det) from=358n to=360n
meas tran held18 avg v(hold) from=418n to=420n
meas tran live18 avg v(det) from=418n to=420n
meas tran held20 avg v(hold) from=458n to=460n

* Figures
* droop_mv: change of the held level over fifteen slots, the length of a search, at a steady live level
* pull: change of the held level for each volt of change of the live level, as it falls
* return_mv: held level after the live level returns, against before it fell
let droop_mv = (held15 - held0)*1000
let pull = (held18 - held15)/(live18 - live15)
let live_fall_mv = (live15 - live18)*1000
let return_mv = (held20 - held15)*1000
echo "droop_mv = $&droop_mv"
echo "pull = $&pull"
echo "live_fall_mv = $&live_fall_mv"
echo "return_mv = $&return_mv"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
