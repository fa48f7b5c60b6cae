# BEARD controller in the OpenROAD flow
export DESIGN_NAME = beard_ctrl
export DESIGN_NICKNAME = beard_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BEARD_ROOT)/rtl/beard_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BEARD_ROOT)/flow/constraint.sdc

# Flops
# Set flops come from the inverted output of a reset flop, so that every switch control leaves a flop
# without a gate after it.
export DFF_MAP_FILE = $(BEARD_ROOT)/flow/flops.v

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Clock tree
# The Liberty fanout limit of 8 holds on the clock too. Leaf clusters stay at 8, and a buffer every 50 um
# splits the root, which drove all 16 leaf buffers at 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Timing repair after the tree
# The SDC is sourced again once the tree exists, so that port delays count from the mean clock arrival.
# SDC_FILE is no longer set at that stage, hence the second name.
export SKIP_CTS_REPAIR_TIMING = 1
export BEARD_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(BEARD_ROOT)/flow/post_cts.tcl

# Routing grid
# The platform's tracks miss the cell grid, so Metal1 to Metal5 get pitches of 0.48 by 0.42.
export MAKE_TRACKS = $(BEARD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BEARD_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BEARD_ROOT)/flow/pre_route.tcl
