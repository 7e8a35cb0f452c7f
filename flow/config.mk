export PLATFORM     = asap7
export DESIGN_NAME  = txpll_ctrl

flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
rtl_dir  := $(abspath $(flow_dir)/../rtl)

# slang reads every file at once, package first
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(rtl_dir)/txpll_regs_pkg.sv \
                            $(filter-out $(rtl_dir)/txpll_regs_pkg.sv,$(sort $(wildcard $(rtl_dir)/*.sv)))
export SDC_FILE           = $(flow_dir)/constraint.sdc
export TXPLL_SDC          = $(flow_dir)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# corners
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Repair after the tree runs in the hook, on the SDC read again with ::clock_tree_built set
# so that the clocks are propagated. SDC_FILE is unset by then, hence TXPLL_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
