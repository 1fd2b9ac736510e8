FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sp_trim_timer
export DESIGN_NICKNAME = sp_trim_timer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/sp_trim_timer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sp_trim_timer.sdc

# CORNERS
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, on the clock net too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired in the POST_CTS hook instead, after the SDC is read again
# with the tree's clocks propagated. SDC_FILE is unset there, hence TIMER_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TIMER_SDC = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only. The fill step follows detailed routing, and a decap cell's inner
# Metal1 could land on a routed wire there with no check to catch the short.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
