# ============================================================================
# post_cts.tcl
# Timing repair once the clock tree is built
# ============================================================================

# The port delays count from the mean clock arrival at the registers, which
# exists only now, so the SDC is read again before the repair.
set ::clock_tree_built 1
source $::env(REGISTER_SDC)
set_propagated_clock [all_clocks]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
