CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(CONFIG_DIR)))

# DESIGN
export DESIGN_NAME = zarva_ladder_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/zarva_ladder_ctrl.sv
export SDC_FILE      = $(CONFIG_DIR)/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The stock power ring needs a core of about 100 um, 20 um inside the die. Every
# edge lies on the 0.48 by 0.42 um track grid and the core on whole rows, so that
# pins land on tracks and the floorplan does not snap the core.
export DIE_AREA  = 0 0 153.6 151.2
export CORE_AREA = 24.0 22.68 129.6 128.52

export MAKE_TRACKS   = $(CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPORTS
export POST_FINAL_REPORT_TCL = $(CONFIG_DIR)/corner_slack.tcl

# FILL
# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
