# March C- controller in the stock flow

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = march_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/march_bist.sv
# Read the RTL with slang, because Yosys's own Verilog reader refuses some
# of its SystemVerilog.
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair hold to 0.1 ns rather than 0, to leave margin for the sign-off
# extraction.
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl

# clock tree
# The fanout limit of 8 in the Liberty binds the clock tree too, so the leaves
# are clustered by 8 and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decap cells, which the platform's LVS does not match.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
