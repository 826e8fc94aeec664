export DESIGN_NAME = pincas_ctrl
export DESIGN_NICKNAME = pincas_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)/../../rtl/pincas_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the ones count is shallower as plain gates than as a chain of full adders
export ADDER_MAP_FILE :=

# supply 1.71 to 1.89 V, -40 to 85 C: each corner a little beyond the range
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# two met4 and met5 straps a direction
export DIE_AREA = 0 0 70 70
export CORE_AREA = 6 6 64 64
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
