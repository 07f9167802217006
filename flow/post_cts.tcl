# ==============================================================================
# post_cts.tcl  timing repair of burca_logic after the clock tree
# ==============================================================================

# The port budgets follow the built tree, so the constraints are read again
# before the stock repair. ORFS has cleared SDC_FILE by this stage.
set ::clock_tree_built 1
source $::env(BURCA_SDC_FILE)

repair_timing_helper
detailed_placement
