export DESIGN_NAME = teatouchlock_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(DESIGN_DIR)/../rtl/,divider.sv sequencer.sv loopfilter.sv dsm.sv teatouchlock_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# The SDC again after the tree, where the flow has unset SDC_FILE
export TEATOUCHLOCK_SDC = $(DESIGN_DIR)/constraint.sdc

# timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan, core on the 0.48 um site and 0.42 um track grid
export DIE_AREA = 0 0 317.76 317.52
export CORE_AREA = 17.76 18.90 300.00 298.62
export PLACE_DENSITY = 0.5
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/taps.tcl
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# clock tree, within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# no decap in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
