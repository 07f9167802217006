# ==============================================================================
# flow_sta.tcl  routed slack of burca_logic at each corner
# ==============================================================================

# Run through ORFS's 'make run', which sets the flow's variables.
set results $::env(RESULTS_DIR)
set summary $::env(REPORTS_DIR)/burca_slack.rpt
set paths   $::env(REPORTS_DIR)/burca_paths.rpt
file delete -force $summary $paths

# ------------------------------------------------------------------------------
# Corners and routed design
# ------------------------------------------------------------------------------
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    set key [string toupper $corner]_LIB_FILES
    foreach library $::env($key) {
        read_liberty -corner $corner $library
    }
}

read_db $results/6_final.odb
read_spef $results/6_final.spef

# The committed constraints are read, not the flow's copy, so the port budgets
# are measured again on the routed tree.
set ::clock_tree_built 1
read_sdc $::env(BURCA_SDC_FILE)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
set out [open $summary w]
foreach corner $::env(CORNERS) {
    puts $out [format "slack %s setup %.6g" $corner [worst_slack -corner $corner -max]]
    puts $out [format "slack %s hold %.6g"  $corner [worst_slack -corner $corner -min]]
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 4 >> $paths
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 4 >> $paths
}

# ------------------------------------------------------------------------------
# Logic cells
# ------------------------------------------------------------------------------

# Taps and fillers are left out of the count.
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set count 0
set area  0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE"} continue
    incr count
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($units * $units)}]
}
puts $out "cells $count"
puts $out [format "cell_area_um2 %.2f" $area]
puts $out "complete"
close $out
