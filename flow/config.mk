# DESIGN
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = tune_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tune_sar.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 2

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired with both corners in one session, which left the fast
# corner timed alone 2 ps short of a 0.1 ns margin, so the margin is doubled.
export HOLD_SLACK_MARGIN = 0.2

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FINISH
# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
