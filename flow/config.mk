flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)

export PLATFORM = asap7
export DESIGN_NAME = rx_core
export DESIGN_NICKNAME = rx_core

export VERILOG_FILES = $(sort $(wildcard $(project_dir)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# the kit's devices are low threshold
export ASAP7_USE_VT = LVT

# synthesis on the slow library, repair and sign-off at both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export SETUP_SLACK_MARGIN = 5
export HOLD_SLACK_MARGIN = 10

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the tree is built before the SDC is read with clk_word on its gate
export SKIP_CTS_REPAIR_TIMING = 1
export POST_FLOORPLAN_TCL = $(flow_dir)/word_clock.tcl
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export EDESEL_SDC = $(flow_dir)/constraint.sdc

# detailed routing is most of the flow's time and scales with its threads, and in the sign-off
# run the flow and its fault are the longest jobs
export NUM_CORES = 8
