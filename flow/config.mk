export DESIGN_NAME = kisrail_ctrl
export PLATFORM    = ihp-sg13g2

# KISRAIL_FLOW is the run folder's copy of flow/ and the RTL, set by scripts/flow.py
export VERILOG_FILES      = $(KISRAIL_FLOW)/kisrail_ctrl.sv
export SDC_FILE           = $(KISRAIL_FLOW)/kisrail_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# TIMING CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# CLOCK TREE
# The kit's Liberty limits fanout to 8, so clusters hold at most 8 sinks and the root is rebuffered.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, so the tracks are remade on the cells' pitch.
export MAKE_TRACKS   = $(KISRAIL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(KISRAIL_FLOW)/fastroute.tcl

# Fill only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FINAL TIMING
export POST_FINAL_REPORT_TCL = $(KISRAIL_FLOW)/slack_report.tcl
