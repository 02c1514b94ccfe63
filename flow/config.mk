FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Buffers every 30 um along the branches of the clock tree keep its root within the fanout limit
# of the constraints. Without them the root drives all 16 leaf buffers.
export CTS_BUF_DISTANCE = 30

# TIMING CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
