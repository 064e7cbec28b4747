# ------------------------------------------------------------------------------
# config.mk    ORFS design configuration of the sequencer
# ------------------------------------------------------------------------------

PROJECT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)

# Design
export DESIGN_NAME        = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The platform's core ring needs a core of 100 um or more, 20 um inside the
# die. The core corners sit on the site grid (0.48 by 3.78 um), so the
# floorplan keeps them as given.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20.16 22.68 125.76 128.52
export PLACE_DENSITY = 0.65

# Routing
export MAKE_TRACKS   = $(PROJECT_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100

# Reports
export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW)/corners.tcl
