# ------------------------------------------------------------------
# config.mk  OpenROAD flow setup of ashslope_ctrl
# ------------------------------------------------------------------
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Design
export DESIGN_NAME        = ashslope_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_CONFIG_DIR)/../rtl/ashslope_ctrl.sv)
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Area mapping takes 4% off the cells, and the 20 ns clock leaves ample slack.
export ABC_AREA           = 1

# Corners
# Both libraries are loaded in one session, so repair and the final report see slow setup and fast hold together.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
# The cells fill about 43% of the core; denser floorplans took longer to route.
export DIE_AREA           = 0 0 260 260
export CORE_AREA          = 20 20 240 240
export PLACE_DENSITY      = 0.60

# One free site beside each cell roughly halves the router's pin access time on this kit.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks and routing
# The platform's tracks miss the 0.48 um site grid; these follow it and cut routing time by more than half.
export MAKE_TRACKS        = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Fill
# Decap cells break rule M1.b of the kit's DRC, so the filler list leaves them out.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# Seed
export OR_SEED            = 7
