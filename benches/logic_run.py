"""Synthesised trim logic on transistors over a whole search."""

import os

LOGIC_NETLIST = "build/logic/trim_logic.sp"
PORTS = ("clk reset trim_start mode fuse_code0 fuse_code1 fuse_code2 fuse_code3 cmp "
         "bank_code0 bank_code1 bank_code2 bank_code3 trim_done code0 code1 code2 code3 "
         "trim_en ph take vdd vss")
OUTPUTS = ("bank_code0 bank_code1 bank_code2 bank_code3 trim_done code0 code1 code2 code3 "
           "trim_en ph take").split()

# Windows in ns: idle before trim_start, the search, idle after trim_done
START_NS = 300
IDLE_BEFORE = (100, 300)
SEARCH = (380, 620)
IDLE_AFTER = (800, 1000)
STOP_NS = 1000


def deck(root, stdcells, header, with_done_check=True):
    netlist = os.path.join(root, LOGIC_NETLIST)
    if not os.path.exists(netlist):
        raise FileNotFoundError(f"{netlist} is missing: run make logic first")
    loads = "\n".join(f"XLOAD_{name} load_{name} {name} vdd_trim 0 sg13g2_buf_1" for name in OUTPUTS)
    return f"""Synthesised trim logic on transistors, clk running
{header}.include {stdcells}
.include {netlist}

* Supplies and inputs
VDDT vdd_trim 0 {{vdd}}
VCLK clk_src 0 pulse(0 {{vdd}} 2.5n 100p 100p 4.9n 10n)
RCLK clk_src clk 50
VRESET reset_src 0 pwl(0 {{vdd}} 50n {{vdd}} 50.1n 0)
RRESET reset_src reset 1k
VSTART start_src 0 pwl(0 0 {START_NS}n 0 {START_NS}.1n {{vdd}})
RSTART start_src trim_start 1k
VMODE mode_src 0 {{vdd}}
RMODE mode_src mode 1k
VCMP cmp_src 0 pulse(0 {{vdd}} 7n 100p 100p 19.9n 40n)
RCMP cmp_src cmp 1k
VF0 fuse_code0 0 0
VF1 fuse_code1 0 0
VF2 fuse_code2 0 0
VF3 fuse_code3 0 {{vdd}}

* Logic and its next stages
XLOGIC {PORTS.replace(' vdd vss', ' vdd_trim 0')} trim_logic
{loads}

.control
tran 200p {STOP_NS}n
meas tran i_before avg i(VDDT) from={IDLE_BEFORE[0]}n to={IDLE_BEFORE[1]}n
meas tran i_search avg i(VDDT) from={SEARCH[0]}n to={SEARCH[1]}n
meas tran i_after avg i(VDDT) from={IDLE_AFTER[0]}n to={IDLE_AFTER[1]}n
meas tran done_v find v(trim_done) at={IDLE_AFTER[0]}n
meas tran en_v find v(trim_en) at={IDLE_AFTER[0]}n
let before_ua = -i_before*1e6
let search_ua = -i_search*1e6
let after_ua = -i_after*1e6
echo "logic_before_ua = $&before_ua"
echo "logic_search_ua = $&search_ua"
echo "logic_after_ua = $&after_ua"
echo "logic_done_v = $&done_v"
echo "logic_en_v = $&en_v"
.endc
.end
"""
