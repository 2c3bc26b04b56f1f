"""Front end and comparator around one fixed logic state, with a 60 GHz tone."""

import math

TONE_HZ = 60e9


def tone_amplitude(dbm):
    # Open-circuit amplitude of a 50 ohm source that makes dbm available
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def deck(root, stdcells, header, dbm, bank, trim_en, stop_ns, window_ns, slots=False):
    """bank is the fixed code, or with slots the first of three codes stepped every 20 ns."""
    amplitude = tone_amplitude(dbm)
    level = "{vdd}" if trim_en else "0"
    if slots:
        codes = [bank, bank + 1, bank + 2]
        bits = []
        for bit in range(4):
            points = []
            for slot, code in enumerate(codes):
                value = "{vdd}" if code >> bit & 1 else "0"
                start = 2.5 + 20 * slot
                points.append(f"{start}n {value} {start + 0.1}n {value}")
            bits.append(f"VB{bit} bank{bit}_src 0 pwl(0 {'{vdd}' if codes[0] >> bit & 1 else '0'} {' '.join(points)})")
        phase = "VPH ph_src 0 pulse(0 {vdd} 7.6n 100p 100p 9.9n 20n)"
        take = "VTAKE take_src 0 pulse(0 {vdd} 17.6n 100p 100p 4.7n 20n)"
    else:
        bits = [f"VB{bit} bank{bit}_src 0 {'{vdd}' if bank >> bit & 1 else '0'}" for bit in range(4)]
        phase = "VPH ph_src 0 0"
        take = "VTAKE take_src 0 0"
    bit_lines = "\n".join(bits)
    return f"""Front end and comparator at {dbm} dBm, trim_en {trim_en}
{header}.include {stdcells}
.include {root}/spice/afe.sp
.include {root}/spice/pohtrimswitch.sp

* Supplies
VDD vdd 0 {{vdd}}
VDDT vdd_trim 0 {{vdd}}

* RF ports
VTX tx_src 0 sin(0 {amplitude:.6f} {TONE_HZ:.0f})
RTX tx_src tx 50
RANT ant 0 50
RRX rx 0 50

* Clock and logic levels through driver impedances
VCLK clk_src 0 pulse(0 {{vdd}} 2.5n 100p 100p 4.9n 10n)
RCLK clk_src clk 50
VMODE mode_src 0 {{vdd}}
RMODE mode_src mode 1k
{bit_lines}
RB0 bank0_src bank0 1k
RB1 bank1_src bank1 1k
RB2 bank2_src bank2 1k
RB3 bank3_src bank3 1k
VEN en_src 0 {level}
REN en_src trim_en 1k
{phase}
RPH ph_src ph 1k
{take}
RTAKE take_src take 1k
XLOAD cmp_load cmp vdd_trim 0 sg13g2_buf_1

XTOP tx ant rx mode clk bank0 bank1 bank2 bank3 trim_en take ph cmp vdd vdd_trim 0 pohtrimswitch

* Trapezoidal steps of at most 1 ps, as in the trim bench, because only averaged currents are read
.options method=trap reltol=1e-3
.control
tran 1p {stop_ns}n {stop_ns - window_ns}n 1p
meas tran i_trim avg i(VDDT) from={stop_ns - window_ns}n to={stop_ns}n
meas tran i_switch avg i(VDD) from={stop_ns - window_ns}n to={stop_ns}n
let trim_ua = -i_trim*1e6
let switch_ua = -i_switch*1e6
echo "frontend_trim_ua = $&trim_ua"
echo "frontend_switch_ua = $&switch_ua"
.endc
.end
"""
