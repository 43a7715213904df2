# ==============================================================================
# flow_test.tcl  Tests of the flow report parser
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
set script [file join $root flow run.tcl]
set work [work_folder flow_test]

proc figures {drc corners} {
    global script cases
    set text [exec tclsh $script figures [file join $cases $drc.rpt] [file join $cases $corners.rpt]]
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# A failing parse must exit non-zero and print no figure
proc refused {drc corners} {
    global script cases
    set status [catch {
        exec tclsh $script figures [file join $cases $drc.rpt] [file join $cases $corners.rpt]
    } output]
    return [expr {$status != 0 && ![string match "*violations =*" $output]}]
}

# ------------------------------------------------------------------------------
# Known reports
# ------------------------------------------------------------------------------

set found [figures flow_drc_three flow_slow_worse]
check "three figures"        {[dict size $found] == 3}
check "violations added up"  {[dict get $found violations] == 6}
check "slow setup is worst"  {[dict get $found setup_slack_ns] == 8.125}
check "slow hold is worst"   {[dict get $found hold_slack_ns] == 0.21}

set found [figures flow_drc_clean flow_fast_worse]
check "clean block"          {[dict get $found violations] == 0}
check "fast setup is worst"  {[dict get $found setup_slack_ns] == -0.042}
check "fast hold is worst"   {[dict get $found hold_slack_ns] == 0.1618}

# ------------------------------------------------------------------------------
# Missing and garbled reports fail
# ------------------------------------------------------------------------------

check "missing drc report"      {[refused flow_missing flow_fast_worse]}
check "missing corner report"   {[refused flow_drc_clean flow_missing]}
check "garbled drc report"      {[refused flow_drc_garbled flow_fast_worse]}
check "garbled slack"           {[refused flow_drc_clean flow_garbled]}
check "corner left out"         {[refused flow_drc_clean flow_one_corner]}
check "antenna count left out"  {[refused flow_drc_clean flow_no_antenna]}

finish $work
