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

# a free site beside every cell, so that no two cells abut and the pin access of each cell is
# found on its own, not for every pattern pair of its neighbours
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# the tree is built before the SDC is read with clk_word on its gate
export SKIP_CTS_REPAIR_TIMING = 1
export POST_FLOORPLAN_TCL = $(flow_dir)/word_clock.tcl
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export EDESEL_SDC = $(flow_dir)/constraint.sdc

# global routing put almost nothing above M5
export MAX_ROUTING_LAYER = M5

# no repair after global routing, so the pin access found there still holds and the detailed
# router takes it from the database in place of running it again
export SKIP_INCREMENTAL_REPAIR = 1

# the router only sets up here, and its passes run in route_passes.tcl
export DETAILED_ROUTE_ARGS = -single_step_dr -verbose 1 -no_pin_access
export POST_DETAIL_ROUTE_TCL = $(flow_dir)/route_passes.tcl

# the kit has no diode cell, and a repair between the router's set-up and its passes would see
# no detailed routes
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# the bench reads neither the stage metrics nor an IR drop
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# the budget is processor time, and on a loaded machine the placer and the tree builder burn more
# of it waiting on their threads than they save, while the router's threads cost almost none
export NUM_CORES = 1
export ROUTE_THREADS = 2
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/route_threads.tcl
export PRE_DETAIL_ROUTE_TCL = $(flow_dir)/route_threads.tcl
