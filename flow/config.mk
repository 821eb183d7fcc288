# ============================================================================
# config.mk
# ORFS design configuration of the test register
# ============================================================================

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME          = eurygain_ctrl
export DESIGN_NICKNAME      = eurygain_ctrl
export PLATFORM             = sky130hd

export VERILOG_FILES        = $(PROJECT_ROOT)/rtl/eurygain_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_DIR)/eurygain_ctrl.sdc

# ORFS drops SDC_FILE before clock tree synthesis, and the post-tree
# repair sources the SDC again, so it is passed on under a name of its own.
export REGISTER_SDC       = $(SDC_FILE)

# ---------------------------------------------------------------- corners
# Both views are at -40 C, which times this register's paths slower at ss
# and faster at ff than 100 C does. The slow view's 1.60 V lies below the
# 1.62 V supply minimum, and the kit has no ff view above 1.95 V.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------- floorplan
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5.06 5.44 64.86 64.6
export PLACE_DENSITY      = 0.5

# ---------------------------------------------------------------- clock tree and repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------- tie cell padding
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
