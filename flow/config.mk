# The stock flow includes this file by its path, so the project's folders are found from here.
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME = lna_trim
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/lna_trim.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/lna_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN AND PLACEMENT
# The platform's TopMetal1 straps need a core about 55 um wide, far more than the cells.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.60

# CORNERS
# The flow repairs the slow and fast corner together, not one corner alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree as well. Timing is repaired after the tree by
# post_cts.tcl, with the SDC read again under a name of our own because SDC_FILE is gone by then.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export LNA_TRIM_SDC = $(SDC_FILE)

# ROUTING
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the cells' pitches.
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Decap cells placed as fill after routing break the rules, so the fill has none.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl

export NUM_CORES = 1
