CONFIG_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = conv_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(realpath $(CONFIG_DIR)/../../rtl/conv_ctrl.sv)
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# clock tree
# Timing is repaired after the tree in POST_CTS_TCL, once the SDC has been read
# again against the built tree. SDC_FILE is gone by then, so the path goes under
# a name of its own.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONFIG_DIR)/post_cts.tcl
export CONV_CTRL_SDC = $(SDC_FILE)

# fillers without decaps, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(CONFIG_DIR)/pre_detail_route.tcl
