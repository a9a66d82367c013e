export DESIGN_NAME = kf_ctrl
export DESIGN_NICKNAME = kf_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KAOFLUX_ROOT)/rtl/kf_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KAOFLUX_ROOT)/flow/kf_ctrl.sdc

# timing corners
LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks are off the cells' grid, so run.sh writes its own
# with the layer adjustment.
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# figures
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/corner_slack.tcl

# Fill takes no decap cells, as they are not clean when placed after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
