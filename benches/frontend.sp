* Front end and comparator around one fixed logic state, 60 GHz tone at TX

* The including command sets tone_dbm, first_code, trim_on (0 or 1), stop_ns, window_ns and step_ps.
* With trim_on, the bank steps through three codes from first_code, one every 20 ns, with the
* strobe phase and take of a search slot.
.func bitof(number, place) {floor(number/2^place) - 2*floor(number/2^(place+1))}
.param code1={first_code + trim_on} code2={first_code + 2*trim_on}

* Supplies
VDD vdd 0 {vdd}
VDDT vdd_trim 0 {vdd}

* RF ports, tone_dbm available at TX
VTX tx_src 0 sin(0 {2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))} 60g)
RTX tx_src tx 50
RANT ant 0 50
RRX rx 0 50

* Clock and logic levels through driver impedances
VCLK clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
RCLK clk_src clk 50
VMODE mode_src 0 {vdd}
RMODE mode_src mode 1k
VB0 bank0_src 0 pwl(0 {vdd*bitof(first_code, 0)} 22.5n {vdd*bitof(first_code, 0)} 22.6n {vdd*bitof(code1, 0)} 42.5n {vdd*bitof(code1, 0)} 42.6n {vdd*bitof(code2, 0)})
VB1 bank1_src 0 pwl(0 {vdd*bitof(first_code, 1)} 22.5n {vdd*bitof(first_code, 1)} 22.6n {vdd*bitof(code1, 1)} 42.5n {vdd*bitof(code1, 1)} 42.6n {vdd*bitof(code2, 1)})
VB2 bank2_src 0 pwl(0 {vdd*bitof(first_code, 2)} 22.5n {vdd*bitof(first_code, 2)} 22.6n {vdd*bitof(code1, 2)} 42.5n {vdd*bitof(code1, 2)} 42.6n {vdd*bitof(code2, 2)})
VB3 bank3_src 0 pwl(0 {vdd*bitof(first_code, 3)} 22.5n {vdd*bitof(first_code, 3)} 22.6n {vdd*bitof(code1, 3)} 42.5n {vdd*bitof(code1, 3)} 42.6n {vdd*bitof(code2, 3)})
RB0 bank0_src bank0 1k
RB1 bank1_src bank1 1k
RB2 bank2_src bank2 1k
RB3 bank3_src bank3 1k
VEN en_src 0 {vdd*trim_on}
REN en_src trim_en 1k
VPH ph_src 0 pulse(0 {vdd*trim_on} 7.6n 100p 100p 9.9n 20n)
RPH ph_src ph 1k
VTAKE take_src 0 pulse(0 {vdd*trim_on} 17.6n 100p 100p 4.7n 20n)
RTAKE take_src take 1k
XLOAD cmp_load cmp vdd_trim 0 sg13g2_buf_1

XTOP tx ant rx mode clk bank0 bank1 bank2 bank3 trim_en take ph cmp vdd vdd_trim 0 pohtrimswitch
+ ltol={ltol} l4tol={l4tol}

* Window of the averages
.csparam stop_time={stop_ns*1e-9}
.csparam window_start={(stop_ns - window_ns)*1e-9}

* Trapezoidal steps of at most step_ps
* Trapezoidal integration warps 60 GHz by 1.2% at 1 ps and by 5% at 2 ps. Only averaged currents
* are read, and 2 ps rather than 1 ps lowers the trim-mode current by 1.2% (trimcur, typ, 2026-12-24).
* The 1e12 ohm shunt on every node removes the cost of the extracted resistor-body nets, which Magic
* ties to ground through 1e15 ohm only.
.csparam step_time={step_ps*1p}
.options method=trap reltol=1e-3 rshunt=1e12
.control
save i(VDDT) i(VDD)
tran $&step_time $&stop_time $&window_start $&step_time
meas tran i_trim avg i(VDDT) from=$&window_start to=$&stop_time
meas tran i_switch avg i(VDD) from=$&window_start to=$&stop_time
let trim_ua = -i_trim*1e6
let switch_ua = -i_switch*1e6
echo "frontend_trim_ua = $&trim_ua"
echo "frontend_switch_ua = $&switch_ua"
.endc
