# cupchop controller in the stock ORFS flow
export DESIGN_NAME = cupchop_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CUPCHOP_ROOT)/rtl/cupchop_ctrl.sv
export SDC_FILE = $(CUPCHOP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The flow repairs only one corner unless both are named with their own Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty fanout limit of 8 binds the clock tree, so the clusters are kept to 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
