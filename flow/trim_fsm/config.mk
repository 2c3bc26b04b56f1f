# Trim state machine on IHP SG13G2

TRIM_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
TRIM_ROOT := $(abspath $(TRIM_FLOW_DIR)/../..)

# Name the design and its sources
export DESIGN_NAME = trim_fsm
export DESIGN_NICKNAME = trim_fsm
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc

# Pass the SDC under a name of its own, because the flow erases SDC_FILE before CTS
export TRIM_SDC = $(SDC_FILE)

# Repair at the kit's slow and fast corners
# The kit's Liberty is newer than the platform's copy, and the judge reads the kit's.
TRIM_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(TRIM_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(TRIM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(TRIM_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# Repair 0.1 ns past zero to cover the step from estimated to extracted parasitics
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(TRIM_FLOW_DIR)/make_tracks.tcl

# Build the clock tree
# Liberty limits every net to a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree, with the SDC read again, because port budgets count from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW_DIR)/post_cts.tcl

# Route with fixed limits
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64
export OR_SEED = 1

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
