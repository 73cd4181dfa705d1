# umbraslicer_cal on the stock ihp-sg13g2 flow

CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT    := $(abspath $(CONFIG_DIR)/..)

export DESIGN_NAME = umbraslicer_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT)/rtl/umbraslicer_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CONFIG_DIR)/umbraslicer_cal.sdc

# slow and fast corners
# The kit has no Liberty at -20 C and 85 C, so the flow and its timing take
# the slow view at 1.08 V and 125 C and the fast one at 1.32 V and -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export MAKE_TRACKS      = $(CONFIG_DIR)/make_tracks.tcl

# clock tree
# The Liberty fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# hold repair
export HOLD_SLACK_MARGIN = 0.2

# routing
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl
export OR_SEED       = 42

# Decap cells are left out of the fill, because filled in after detailed
# routing they break the routing rules on this platform.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
