# ============================================================================
# routes.tcl
# Signal nets of the final database left without wires
# ============================================================================

set report $::env(ROUTES_REPORT)
file delete $report

read_db $::env(FINAL_ODB)

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}

set channel [open $report w]
puts $channel "unrouted nets $unrouted"
close $channel
