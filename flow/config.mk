# Refresh controller on ihp-sg13g2, for the stock OpenROAD flow (flow/run_flow.sh)

SEMKEEP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SEMKEEP_TCL ?= $(SEMKEEP_ROOT)/build/flow/tcl

export DESIGN_NAME = semkeep_refresh
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEMKEEP_ROOT)/rtl/semkeep_refresh.sv
export SDC_FILE = $(SEMKEEP_ROOT)/flow/semkeep_refresh.sdc

# The flow unsets SDC_FILE before clock tree synthesis, and the post-tree script reads this one
export SEMKEEP_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Clock tree
# Liberty limits every net to a fanout of 8, the tree's own nets too. At 100 um the root
# drove all 16 leaf buffers, and at 50 um the tree gets a level of buffers in between.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Timing repair after the tree runs in post_cts.tcl, once the SDC has been read again
# with budgets against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEMKEEP_TCL)/post_cts.tcl

# Final report
export POST_FINAL_REPORT_TCL = $(SEMKEEP_TCL)/corner_slacks.tcl

# Routing
# The platform's tracks are off the cells' 0.48 x 0.42 grid, so Metal1 to Metal5 get tracks
# on it, and global routing runs with a layer adjustment of 0.3
export MAKE_TRACKS = $(SEMKEEP_TCL)/make_tracks.tcl
export FASTROUTE_TCL = $(SEMKEEP_TCL)/fastroute.tcl

# Fill is placed after detailed routing, and decap cells carry Metal1 inside the row where
# routes may already run, so only fillers go in
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
