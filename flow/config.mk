# Sinc3 decimator on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = sinc3_decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast corners, as the sign-off kit's defaults for sky130hd
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SYNTH_ARGS = -noabc
export CORE_UTILIZATION = 40
export HOLD_SLACK_MARGIN = 0.1
