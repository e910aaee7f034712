# ==============================================================================
# config.mk : ORFS configuration of the trim logic
# ==============================================================================

TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_ROOT     := $(abspath $(TRIM_FLOW_DIR)/../..)

export DESIGN_NAME     = awahold_trim
export DESIGN_NICKNAME = awahold_trim
export PLATFORM        = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(TRIM_ROOT)/rtl/awahold_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TRIM_FLOW_DIR)/awahold_trim.sdc

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Die of 270 um by 270 um; the core row area holds twice the synthesised
# cell area, and each side has room for every pin of its group.
export DIE_AREA       = 0 0 270 270
export CORE_AREA      = 20 20 250 250
export PLACE_DENSITY  = 0.55
export IO_CONSTRAINTS = $(TRIM_FLOW_DIR)/io.tcl
export MAKE_TRACKS    = $(TRIM_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL  = $(TRIM_FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
# A hold margin of 0.2 ns added two detailed routing iterations and about four
# minutes of CPU time, so the repair stops at 0.1 ns.
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
