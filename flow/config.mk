# ORFS design configuration of sastune_logic on asap7, read through flow/run.py
FLOW_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = sastune_logic
export DESIGN_NICKNAME = sastune
export PLATFORM        = asap7

# synthesis
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_PROJECT)/rtl/sastune_pkg.sv \
                       $(filter-out $(FLOW_PROJECT)/rtl/sastune_pkg.sv,$(sort $(wildcard $(FLOW_PROJECT)/rtl/*.sv)))
export SDC_FILE      = $(FLOW_PROJECT)/flow/constraint.sdc
export CORNER        = WC

# Both corners are repaired. CORNER = WC above only picks the synthesis library.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0

# The host ports' budgets follow the clock tree, so the SDC is read again once the tree is
# built and repair runs after that. SDC_FILE is unset by then, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL  = $(FLOW_PROJECT)/flow/post_cts.tcl
export FLOW_SDC_FILE = $(FLOW_PROJECT)/flow/constraint.sdc

# floorplan and placement
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65

# The project's copy of the platform's routing set-up, so that the layer adjustment is
# part of the design's inputs.
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# A routable design needs no congestion iteration. The bound keeps a starved router from
# iterating for most of an hour, and -allow_congestion lets it finish and write its table.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 10 -congestion_report_iter_step 5 -verbose -allow_congestion

export NUM_CORES ?= 4
