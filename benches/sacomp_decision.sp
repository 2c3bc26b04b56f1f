Comparator decision time at 1 mV, strobe edge to out at half supply

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sacomp.sp

* Supplies
VDD vdd 0 {vdd}

* det from the follower's output resistance, hold on its own capacitor, 1 mV apart about code 0's live level
* The follower carries the sink's 100 uA in weak inversion, about 3 mS, so 330 ohm stands for it.
* The hold capacitor is a 25 um cap_cmim, about 0.94 pF; 1 Mohm stands for the open switch, since
* ngspice's gmin would pull a larger one towards ground.
VDET dets 0 0.414
RDET dets det 330
VHOLD holds 0 0.413
RHOLD holds hold 1meg
CHOLD hold 0 0.94p

* Tester clock through 50 ohm with 100 ps edges, strobe edge near 2.5 ns
VCK cks 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
RCK cks clk 50

* Search phase from a logic output through 200 ohm with 150 ps edges
* Trim enable is held high from the start, because the bias settles over the search's first cycles.
VPH phs 0 pwl(0 0 0.5n 0 0.65n {vdd})
RPH phs ph 200
VTEN tens 0 {vdd}
RTEN tens trim_en 200

* Strobe, enable and output loads as in the macro
XSTROBE strobe clk ph vdd 0 sg13g2_and2_1
XCMPEN cmp_en trim_en vdd 0 sg13g2_buf_1
XCMP det hold strobe cmp_en out outb vdd 0 sacomp
XLOAD out_buf out vdd 0 sg13g2_buf_1
XLOADB outb_buf outb vdd 0 sg13g2_buf_1

* Start with out low, so that the decision for det shows as a rising edge
.ic v(out)=0

.control
set num_threads=1
save v(vdd) v(strobe) v(out) v(outb) v(det) v(hold)
op
let level = v(vdd)/2
set half = "$&level"
tran 2p 7.4n

* Strobe edge at the comparator's clock pin to out at half supply
meas tran tstrobe when v(strobe)=$half rise=1
meas tran tdecide when v(out)=$half rise=1
let decision_ns = (tdecide - tstrobe)*1e9
echo "decision_ns = $&decision_ns"

* Report the CPU time of the run
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end
