PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tia_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tia_cal.sv $(PROJECT_DIR)/rtl/tia_clock_gate.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.5

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
