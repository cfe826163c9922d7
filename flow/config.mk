flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = baize_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(flow_dir)../rtl/baize_ctrl.sv)
export SDC_FILE           = $(flow_dir)baize_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.55

# timing corners of the gated rail: ss at 1.60 V covers 1.62 V less the header's drop, and
# 1.95 V is the kit's fast Liberty nearest to 1.98 V
lib_dir                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

export OR_SEED = 1

# channel activity for the power report, and the figures at each corner
export PRE_FINAL_REPORT_TCL  = $(flow_dir)activity.tcl
export POST_FINAL_REPORT_TCL = $(flow_dir)corners.tcl
