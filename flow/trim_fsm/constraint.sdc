# Trim state machine constraints

source /opt/signoff/sdc.tcl

# Define the tester clock
# gclk gets no clock of its own, because clk propagates through the clock gate's Liberty arc, which also
# carries the enable check, and reaches the falling-edge flops through the mapped clock inverter.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Set drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk reset trim_start mode fuse_code[*] cmp}]
set_load 0.01 [all_outputs]

# Budget the inputs
# cmp is launched by the comparator strobe at the rising edge and captured at the falling edge, so it has half a period.
set inputs [get_ports {reset mode fuse_code[*] cmp}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# Budget the outputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Cut the asynchronous reset
# Reset is released only while gclk is stopped, so its recovery and removal checks are cut.
set_false_path -from [get_ports reset]

# Leave the start unclocked
# trim_start clocks only start_seen and gets no clock, because start_seen is synchronised behind the clock gate.

# Derate cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
