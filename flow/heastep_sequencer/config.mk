export DESIGN_NAME = heastep_sequencer
export PLATFORM    = ihp-sg13g2

export FLOW_DIR = flow/heastep_sequencer

export VERILOG_FILES = rtl/heastep_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the flow has unset SDC_FILE by the time the post-CTS hook reads the constraints again
export HEASTEP_SDC = $(FLOW_DIR)/constraint.sdc

# repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 60
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.75

# tracks on the cell grid, and the router's layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# plain fill only, because the decap cells can break M1.b beside routed Metal1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
