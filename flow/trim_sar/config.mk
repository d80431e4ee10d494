export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd

export PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES = $(PROJECT_HOME)/rtl/trim_sar.sv
export SDC_FILE = $(PROJECT_HOME)/flow/trim_sar/constraint.sdc

# CORNERS
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85
export PLACE_DENSITY = 0.5
