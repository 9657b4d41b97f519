ENKIR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = enkir_trim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(ENKIR_FLOW)/../rtl/enkir_trim.sv
export SDC_FILE      = $(ENKIR_FLOW)/constraint.sdc

# slow and fast corners, then the typical one for its leakage
export CORNERS        = slow fast typ
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# the platform's tracks miss the cell grid
export MAKE_TRACKS   = $(ENKIR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ENKIR_FLOW)/fastroute.tcl

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# worst slack of each corner, for flow/run.py
export POST_FINAL_REPORT_TCL = $(ENKIR_FLOW)/corner_slack.tcl
