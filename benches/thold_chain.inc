* Detector, track-and-hold and comparator in a search slot

* The including deck sets shift, the hold edge against the comparator clock.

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

