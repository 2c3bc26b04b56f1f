#!/bin/sh
# Build the trim logic for d_cosim

set -e
root=$(cd "$(dirname "$0")/.." && pwd)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
out=$root/build/logic
mkdir -p "$out"

# Compile the RTL with the kit's clock-gate model
# The kit's models trip Icarus's "ifnone" notice on every cell, so those lines are filtered.
rm -f "$out/trim_fsm_cosim.vvp"
echo "build_cosim: compiling trim_fsm_cosim"
iverilog -g2012 -s trim_fsm_cosim -o "$out/trim_fsm_cosim.vvp" \
    "$root/rtl/trim_fsm_cosim.sv" "$root/rtl/trim_fsm.sv" \
    -l "$cells/sg13g2_udp.v" -l "$cells/sg13g2_stdcell.v" 2>&1 | grep -v "sorry: ifnone" || true
test -s "$out/trim_fsm_cosim.vvp"
echo "build_cosim: wrote $out/trim_fsm_cosim.vvp"
