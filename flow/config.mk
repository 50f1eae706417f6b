# Wake-up qualifier on ihp-sg13g2 through the stock ORFS flow (flow/run.sh)

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export WAKECLK_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = qualifier
export DESIGN_NICKNAME = qualifier
export PLATFORM = ihp-sg13g2

# The cosimulation wrapper stays out of the flow
export VERILOG_FILES = $(WAKECLK_ROOT)/rtl/qualifier.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing at both ends, and a little hold margin for the fast corner
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Floorplan
export CORE_UTILIZATION = 60
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# The platform's tracks miss the cell grid (0.48 by 0.42 um), which slows routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty limits fanout to 8, and the clock tree is held to it too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler without the kit's decap cells, placed before detailed routing so that the router sees it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

export NUM_CORES ?= 2
