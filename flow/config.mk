# ============================================================================
# config.mk  OpenROAD-flow-scripts settings of rate_search
# ============================================================================
# Read by the stock flow through DESIGN_CONFIG; FLOW_DIR is this folder.

export DESIGN_NAME     = rate_search
export DESIGN_NICKNAME = rate_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../logic/rate_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Floorplan: about 550 cells inside the stock power ring
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70

# Pins on the top and bottom edges: at the sides, a Metal3 pin beside a
# row's edge meets the via stack from the followpin to the power ring
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Repair at both corners the timer signs off, not at typical alone, and
# fix hold with 0.1 ns to spare for the extracted routing
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 at
# most, and the root buffered every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid; global routing holds back 30% of each layer
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without the stock list's decap cells, which it places after
# detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
