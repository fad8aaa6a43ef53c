FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = f2f_decoder
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/f2f_decoder.sv
export SDC_FILE      = $(FLOW_DIR)/f2f_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# The 2 us period leaves ample slack, so ABC maps for area.
export ABC_AREA = 1

# CORNERS
# The flow repairs setup and hold at both extremes, as the sign-off timing does.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.15
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 applies to the clock nets as well, so the leaf clusters stay
# at 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells inserted after detailed routing short to the routed Metal1, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
