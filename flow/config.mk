# nerpipe logic through the sg13g2_stdcell flow

ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = nerpipe_logic
export DESIGN_NICKNAME = nerpipe_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT)/rtl/nerpipe_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ROOT)/flow/constraint.sdc

# SDC_FILE is unset by the time the tree is built, so the SDC is passed again under its own name.
export NERPIPE_SDC = $(ROOT)/flow/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(ROOT)/flow/make_tracks.tcl

# Timing repair at both library corners
export CORNERS = slow fast
# 0.1 ns left 0.099 ns of hold slack at the fast library, so the margin is 0.2 ns
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Clock tree, repaired after the tree with the port budgets read again.
# The library's fanout limit of 8 holds on the clock too, so leaves take at most 8 registers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROOT)/flow/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
