FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = autoscip_ctrl
export DESIGN_NICKNAME = autoscip_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/autoscip_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, so every lower metal gets tracks at 0.48 um across
# and 0.42 um up, which line up with the sites and rows.
export MAKE_TRACKS = $(WORK_HOME)/tcl/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/tcl/fastroute.tcl

# FILL
# Decap cells are left out, and the fillers go in ahead of detailed routing, where they come
# out clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(WORK_HOME)/tcl/fill.tcl
