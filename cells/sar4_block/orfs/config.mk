# OpenROAD-flow-scripts configuration of the SAR logic (rtl/sar4.v) as its own block, ihp-sg13g2.
# Run: make sar4_block-logic (WORK_HOME under build/sar4_block/orfs).
export DESIGN_NAME     = sar4
export DESIGN_NICKNAME = sar4_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SLAB_ROOT)/rtl/sar4.v
export SDC_FILE      = $(SLAB_ROOT)/cells/sar4_block/orfs/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
export USE_FILL         = 1

# every pin on the bottom edge (it faces the analog block's strip in sar4_top), 2 um apart
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* -exclude top:* -min_distance 2
