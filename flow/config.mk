# ==============================================================================
# config.mk  ORFS design settings of burca_logic
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = burca_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/burca_logic.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit's slow library nearest 1.62 V is 1.60 V. At that supply the cells are
# slower cold than hot (flops and most gates), so -40 C is taken. The fast
# library is the kit's highest supply, 1.95 V, cold.
KIT_LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------
export DIE_AREA          = 0 0 50 50
export CORE_AREA         = 5.52 5.44 44.62 43.52
export PLACE_DENSITY     = 0.40
export HOLD_SLACK_MARGIN = 0.10
export NUM_CORES         = 2

# The stock repair after the tree is replaced by post_cts.tcl, which reads the
# constraints again so that the port budgets follow the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export BURCA_SDC_FILE         = $(SDC_FILE)
