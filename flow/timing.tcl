# ============================================================================
# timing.tcl
# Worst slack of the routed register at one corner
# ============================================================================

set report $::env(TIMING_REPORT)
file delete $report

# ---------------------------------------------------------------- design
foreach liberty $::env(TIMING_LIBERTY) { read_liberty $liberty }
read_db   $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)
set_cmd_units -time ns

# ---------------------------------------------------------------- constraints
# The SDC counts its port delays from the built tree. Its loads come after
# the parasitics, so the SPEF is read once more to time them.
set ::clock_tree_built 1
source $::env(REGISTER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# The SDC carries the same derate. It is set here too, so the figure keeps
# its 5% whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- slack
set channel [open $report w]
puts $channel "corner $::env(TIMING_CORNER)"
close $channel
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
