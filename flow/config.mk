# ==============================================================================
# config.mk  ORFS design configuration of ccp_ctrl
# ==============================================================================

FLOW_DIR                       := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR                    := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR                    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME             = ccp_ctrl
export DESIGN_NICKNAME         = ccp_ctrl
export PLATFORM                = sky130hd

export VERILOG_FILES           = $(PROJECT_DIR)/rtl/ccp_ctrl.sv
export SDC_FILE                = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis
export CTRL_SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The SDC period is in ns, where ABC expects ps
export ABC_CLOCK_PERIOD_IN_PS  = 100000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# At 1.6 V the kit's cells are slowest cold, and at 1.95 V fastest hot
export CORNERS                 = slow fast
export SLOW_LIB_FILES          = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES          = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The core holds a VDD and a VSS strap on met4 and on met5
export DIE_AREA                = 0 0 50 50
export CORE_AREA               = 5 5 45 45

export PRE_DETAIL_PLACE_TCL    = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL    = $(FLOW_DIR)/padding.tcl

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# Port budgets count from the built tree, so timing is repaired after the
# SDC is read again in POST_CTS_TCL.
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN       = 0.1

# ------------------------------------------------------------------------------
# Routing and reports
# ------------------------------------------------------------------------------

export OR_SEED                 = 1
export POST_FINAL_REPORT_TCL   = $(FLOW_DIR)/corners.tcl
