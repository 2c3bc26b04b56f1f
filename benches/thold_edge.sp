Held minus live level after a hold, hold edge shifted against the comparator clock

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param shift=0

* Supplies
VDD vdd 0 {vdd}
VEN ens 0 {vdd}
REN ens en 1k

* ANT node at 0 dBm into TX, 60 GHz through 25 ohm
VRF rfa 0 sin(0 0.28 60g)
RRF rfa antn 25
CANT antn 0 20f

* Slot clock, ph, take and preset from the logic, 50 ps edges through 200 ohm
VCK cks 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
RCK cks clk 200
VCKH ckhs 0 pulse(0 {vdd} {10n + shift} 50p 50p 4.95n 10n)
RCKH ckhs clkhold 200
VPH phs 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
RPH phs ph 200
VTAKE takes 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0)
RTAKE takes take 200
VPRE pres 0 pwl(0 {vdd} 9n {vdd} 9.05n 0)
RPRE pres pre 200

* Chain under test
XDET antn det en vdd 0 envdet
XTH det hold take clkhold pre vdd 0 trackhold
XAND cmpclk clk ph vdd 0 sg13g2_and2_1
XCMP det hold cmpclk en out outb vdd 0 sacomp

.control
set num_threads=1

* Hold edge 300 ps early, on time and 300 ps late
alterparam shift = -300p
reset
tran 0.5p 24.5n 0 0.5p
meas tran held avg v(hold) from=24.3n to=24.5n
meas tran live avg v(det) from=24.3n to=24.5n
let step_mv_early = (held - live)*1000
echo "step_mv_early = $&step_mv_early"

alterparam shift = 0
reset
tran 0.5p 24.5n 0 0.5p
meas tran held avg v(hold) from=24.3n to=24.5n
meas tran live avg v(det) from=24.3n to=24.5n
let step_mv_nominal = (held - live)*1000
echo "step_mv_nominal = $&step_mv_nominal"

alterparam shift = 300p
reset
tran 0.5p 24.5n 0 0.5p
meas tran held avg v(hold) from=24.3n to=24.5n
meas tran live avg v(det) from=24.3n to=24.5n
let step_mv_late = (held - live)*1000
echo "step_mv_late = $&step_mv_late"
.endc
.end
