export DESIGN_NAME = bank_search
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SOURCES
export VERILOG_FILES = $(realpath $(FLOW_DIR)/../rtl/bank_search.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/bank_search.sdc
export BANK_SEARCH_SDC = $(SDC_FILE)

# The SDC holds two clocks, and the platform would give ABC the first period it finds.
export ABC_CLOCK_PERIOD_IN_PS = 833

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Pins stay off the left and right edges. There the ring has a via stack at every row, and a pin
# beside one left a spacing violation that took the router minutes to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty allows a fanout of 8, and the clock nets are held to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree is repaired from POST_CTS_TCL, after the SDC is read again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FINISHING
# The fill is placed after detailed routing, where decap cells are not clean, so it takes
# filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_corners.tcl
