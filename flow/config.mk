# Boot sequencer through the stock OpenROAD flow on IHP SG13G2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = otp_sequencer
export DESIGN_NICKNAME = otp_sequencer

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/otp_sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock scripts unset SDC_FILE before clock tree synthesis, so the hook reads this one.
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing corners, with the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast
# Hold is repaired to 0.1 ns, since the final report times a fresh extraction that the repair never saw.
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Timing is repaired in the post-CTS hook, once the SDC has been read again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
# At 100 um the root drove all 16 leaf buffers, twice the Liberty fanout limit; 40 um adds a level.
export CTS_BUF_DISTANCE = 40

# Routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
