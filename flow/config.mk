# Sequencer flow settings

# Find the project from this file
export NOA_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export NOA_ROOT := $(abspath $(NOA_FLOW_DIR)/..)

# Name the design
export DESIGN_NAME = noa_seq
export DESIGN_NICKNAME = noa_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(NOA_ROOT)/rtl/noa_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NOA_FLOW_DIR)/noa_seq.sdc

# Time both Liberty corners
# Let the flow repair setup and hold at slow and fast, because it repairs only one corner otherwise.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Size a small die
# Keep the utilisation low, because the few dozen cells need no dense core.
export DIE_AREA = 0 0 110.4 109.62
export CORE_AREA = 19.2 18.9 91.2 90.72
export PLACE_DENSITY = 0.35

# Build the clock tree
# Keep clusters at 8 sinks, because the Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Use two cores
export NUM_CORES = 2
