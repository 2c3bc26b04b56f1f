Track-and-hold acquisition error at the end of a track window and of code 0's take

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/thold_drive.inc
.param hold0=0
.param tracking=1

* Shunt every node with 1e12 ohm
* The extracted detector ties each resistor body's capacitance to ground through 1e15 ohm only, and
* those nodes slow the run. 1e12 ohm removes that cost and moves the held level by under 1 uV a slot.
.options rshunt=1e12

* Supplies
VDD vdd 0 {vdd}
VEN ens 0 {vdd}
REN ens en 1k

* ANT node at code 0's level, 60 GHz through 25 ohm
VRF rfa 0 sin(0 {ant_amp} 60g)
RRF rfa antn 25
CANT antn 0 20f

* Slot clock, ph and take from the logic, 50 ps edges through 200 ohm
* take rises at 15 ns and stays high. A run to 20 ns is one track window, and a run to 40 ns is
* code 0's take, three windows with code 0's strobe at 30 ns between the last two.
VCK cks 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
RCK cks clk 200
VPH phs 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0)
RPH phs ph 200
VTAKE takes 0 pwl(0 0 15n 0 15.05n {tracking*vdd})
RTAKE takes take 200
VPRE pre 0 0

* Chain under test, held level starting below the live level
XDET antn det en vdd 0 envdet
XTH det hold take clk pre vdd 0 trackhold
XAND cmpclk clk ph vdd 0 sg13g2_and2_1
XCMP det hold cmpclk en out outb vdd 0 sacomp
.ic v(hold)={hold0}

.control
set num_threads=1
save v(hold) v(det)

* Live level with the switch held open
alterparam tracking = 0
reset
tran 0.5p 39.6n 0 0.5p
meas tran live20 avg v(det) from=19.4n to=19.6n
meas tran live40 avg v(det) from=39.4n to=39.6n
set settled = "$&live20"
set settled40 = "$&live40"

* Steps of 300, 10 and 1 mV, held minus live level at the end of one window
alterparam tracking = 1
foreach size 300 10 1
  let start = $settled - $size/1000
  alterparam hold0 = $&start
  reset
  tran 0.5p 19.6n 0 0.5p
  meas tran held avg v(hold) from=19.4n to=19.6n
  meas tran live avg v(det) from=19.4n to=19.6n
  let error_mv = (held - live)*1000
  echo "acq_err_{$size}mv_mv = $&error_mv"
  unlet held live
end

* Code 0's take from 330 mV below, held level at its hold edge against the settled live level
* The follower overshoots after the large first acquisition and the held level follows it, so
* this error is taken against the level of the open-switch run and not against the live input.
let start = $settled40 - 0.33
alterparam hold0 = $&start
reset
tran 0.5p 39.6n 0 0.5p
meas tran held avg v(hold) from=39.4n to=39.6n
let first_take_err_mv = (held - $settled40)*1000
echo "first_take_err_mv = $&first_take_err_mv"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
