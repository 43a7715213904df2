# ==============================================================================
# corners.tcl  Slack of each corner and routing faults of the block
# ==============================================================================

set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $report w]

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------

# The skip latch borrows time by design, and OpenSTA reports a borrowing latch
# input at exactly zero slack. Its real margin is carried on to the paths that
# leave the latch, so only a latch input that misses is counted here.
proc worst_setup {corner} {
    set worst 1e30
    foreach end [find_timing_paths -path_delay max -scenes $corner \
                     -group_path_count 10000 -endpoint_path_count 1] {
        set slack [sta::time_sta_ui [$end slack]]
        if {[$end is_latch_check] && $slack >= 0} {
            continue
        }
        set worst [expr {min($worst, $slack)}]
    }
    return $worst
}

foreach corner $::env(CORNERS) {
    puts $channel [format "%-6s setup %.4f" $corner [worst_setup $corner]]
    puts $channel [format "%-6s hold  %.4f" $corner [sta::worst_slack -corner $corner -min]]
}

# ------------------------------------------------------------------------------
# Unrouted and antenna nets
# ------------------------------------------------------------------------------

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial]} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts $channel "unrouted $unrouted"
puts $channel "antenna  [check_antennas]"

close $channel
