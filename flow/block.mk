# Settings shared by the strobe-clocked blocks in the stock flow on sky130hd, included
# by each design's file after it has set DESIGN_NAME

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/$(DESIGN_NAME).sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/$(DESIGN_NAME).sdc
export STROBE_TCL = $(FLOW_DIR)/strobe.tcl

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The port budgets move to the tree's mean arrival once the tree exists, so
# repair waits until the SDC has been read again after CTS.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BLOCK_SDC = $(SDC_FILE)
