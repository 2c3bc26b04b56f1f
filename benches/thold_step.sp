Track-and-hold acquisition error 4.5 ns after tracking starts

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param hold0=0
.param tracking=1

* Supplies
VDD vdd 0 {vdd}
VEN ens 0 {vdd}
REN ens en 1k

* ANT node at 0 dBm into TX, 60 GHz through 25 ohm
VRF rfa 0 sin(0 0.28 60g)
RRF rfa antn 25
CANT antn 0 20f

* Slot clock, ph and take from the logic, 50 ps edges through 200 ohm
VCK cks 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
RCK cks clk 200
VPH phs 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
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

* Live level with the switch held open
alterparam tracking = 0
reset
tran 0.5p 19.6n 0 0.5p
meas tran live avg v(det) from=19.4n to=19.6n
set settled = "$&live"

* Steps of 300, 10 and 1 mV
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
end
.endc
.end
