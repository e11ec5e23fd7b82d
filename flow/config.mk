# ---------------------------------------------------------------- config.mk
# OpenROAD flow settings for trim_sar

here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
libs := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design

export DESIGN_NAME        = trim_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(here)../rtl/trim_sar.sv
export SDC_FILE           = $(here)trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners

# The kit has no 1.62 V or 1.98 V views, so the nearest voltages are taken at
# the channel's slow and fast temperatures (-40 C, and 100 C for 85 C). At 1.6 V
# the cold library is the slower one for most gates, so ss_n40C_1v60 is used in
# place of the more common ss_100C_1v60.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(libs)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(libs)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
