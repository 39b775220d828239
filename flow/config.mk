# woomix_cal on sky130hd through the stock OpenROAD flow

export DESIGN_NAME = woomix_cal
export PLATFORM    = sky130hd

WOOMIX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(abspath $(WOOMIX_FLOW)/../rtl/woomix_cal.sv)
export SDC_FILE           = $(WOOMIX_FLOW)/woomix_cal.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# slow and fast corners, repaired together
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
