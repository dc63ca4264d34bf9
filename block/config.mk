# ------------------------------------------------------------------------------
# config.mk   OpenROAD-flow-scripts design of the routed block
# ------------------------------------------------------------------------------

ifndef ASTERPAD_ROOT
$(error ASTERPAD_ROOT is not set: run the block from the top Makefile (make block))
endif

export DESIGN_NAME         = asterpad_block
export PLATFORM            = asterpad
export PLATFORM_DIR        = $(ASTERPAD_ROOT)/block/platform
export ASTERPAD_PLATFORM   = $(ASTERPAD_ROOT)/build/platform

# Gate-level netlist in place of synthesis
export VERILOG_FILES       = $(ASTERPAD_ROOT)/build/block/asterpad_block.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE            = $(ASTERPAD_ROOT)/block/constraint.sdc

# Floorplan and placement
# The core margin is one row, so the core's lower edge lies on a whole row and
# the cells' own track offsets carry over to the block.
export CORE_UTILIZATION    = 38
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = $(ASTERPAD_ROW_HEIGHT)
export PLACE_DENSITY       = 0.70

# Antennas
# Global and detailed routing each repair and check antennas against the cells'
# LEF areas. The library has no diode cell, so the repair inserts none, and
# block/summary.tcl fails on any violation that is left.
export SKIP_ANTENNA_REPAIR          = 0
export SKIP_ANTENNA_REPAIR_POST_DRT = 0
export MAX_REPAIR_ANTENNAS_ITER_GRT = 5
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# Seed
export OR_SEED             = 7
