# Calibration logic flow settings

export DESIGN_NAME = segcal_cal
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES = $(PROJECT_DIR)/rtl/segcal_cal.sv
export SDC_FILE = $(FLOW_DIR)/segcal_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep each segcal_select as a module, so that hit stays at the last gate before its register
export SYNTH_HIERARCHICAL = 1

# Time both Liberty corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
# Repair setup past zero, because hit has only about 1 ns to its registers
export SETUP_SLACK_MARGIN = 0.3

# Floorplan
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_clock_delay.tcl
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree as well, so leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
