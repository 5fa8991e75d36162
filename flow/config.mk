# Calibration FSM through the stock flow

export DESIGN_NAME = todtap_cal
export DESIGN_NICKNAME = todtap_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TODTAP_ROOT)/rtl/todtap_cal.sv
export SDC_FILE = $(TODTAP_ROOT)/flow/constraint.sdc

# Read the SystemVerilog with slang, which Yosys has built in
export SYNTH_HDL_FRONTEND = slang

# Repair and report at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Build leaves of at most 8 sinks, because Liberty's fanout limit of 8
# binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Put tracks on the cells' grid, which the platform's tracks miss
export MAKE_TRACKS = $(TODTAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TODTAP_ROOT)/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
