FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SC_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME     = medring_seq
export DESIGN_NICKNAME = medring_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/medring_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The kit's outermost views are used because they bracket 1.71 to 1.89 V and
# 0 to 85 C, for which the kit has no views of its own.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

export OR_SEED = 1
