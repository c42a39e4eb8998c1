# Trim engine on the stock flow
TRIM_FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_ROOT := $(realpath $(TRIM_FLOW_DIR)/../..)

export DESIGN_NAME = trim_engine
export DESIGN_NICKNAME = trim_engine
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_engine.sv
export SDC_FILE = $(TRIM_FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so it gets its own name
export TRIM_SDC = $(TRIM_FLOW_DIR)/constraint.sdc

# Repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core is wider than the design needs so that the grid's TopMetal1 stripes, 75.6 um apart, reach it.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 25 25 105 105
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(TRIM_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW_DIR)/post_cts.tcl
