export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export DESIGN_NAME = rostrx_seq
export DESIGN_NICKNAME = rostrx_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/rostrx_seq.sv
export SDC_FILE = $(FLOW_DIR)/rostrx_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is sourced again once the tree is built, when SDC_FILE is no longer set.
export ROSTRX_SEQ_SDC = $(SDC_FILE)

# Each step reloads the SDC that the step before it wrote, which has lost
# set_clock_gating_check, so every step that times or repairs the design
# applies the SDC's own line again.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/clock_hold_check.tcl
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/clock_hold_check.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/clock_hold_check.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/clock_hold_check.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/clock_hold_check.tcl
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/clock_hold_check.tcl

# FLOORPLAN
# A core under about 54 um wide leaves no room for the stock TopMetal1 grid.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CORNERS
# Slow comes first: with both loaded, the second corner is timed with the
# first one's pin capacitances.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# The Liberty fanout limit of 8 binds clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Dummy loads at the leaves drive no net, so the SPEF holds nothing for them
# and the timing sessions would count them as unannotated drivers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING AND FILL
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
