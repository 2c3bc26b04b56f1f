# Trim logic synthesis

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build/logic
file mkdir $out
yosys log "synth: reading trim_fsm"

# Read the cells as black boxes and the design
yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/trim_fsm.sv
yosys hierarchy -check -top trim_fsm

# Map to generic gates
yosys synth -top trim_fsm -flatten

# Map flops and logic to the kit
# The kit has no negative-edge flop, so the falling-edge flops become dfrbp behind a clock inverter.
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero
yosys opt_merge
yosys opt_clean -purge

# Check and write
yosys check -assert
yosys tee -o $out/trim_fsm_cells.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/trim_fsm_syn.v
yosys write_json $out/trim_fsm_syn.json
yosys log "synth: wrote $out/trim_fsm_syn.v"
