# ==============================================================================
# ci_times_test.tcl  Tests of the CI time table
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
set script [file join $root scripts ci_times.tcl]
set work [work_folder ci_times_test]

proc table {args} {
    global script cases
    set paths {}
    foreach name $args {
        lappend paths [file join $cases ci_times_$name.time]
    }
    if {[catch {exec tclsh $script {*}$paths} output]} {
        return [list error $output]
    }
    return [list ok $output]
}

proc minutes {output name column} {
    foreach line [split $output \n] {
        if {[string match "$name *" $line]} {
            return [lindex $line end-[expr {2 - $column}]]
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Known times, in either order
# ------------------------------------------------------------------------------

lassign [table whole big failed] status output
check "known times run" {$status eq "ok"}
check "big wall 5.0 min" {[minutes $output ci_times_big 1] eq "5.0"}
check "big processor 41.0 min" {[minutes $output ci_times_big 2] eq "41.0"}
check "failed run read from its last line" {[minutes $output ci_times_failed 2] eq "2.0"}
check "whole processor 70.0 min" {[lindex [lsearch -inline [split $output \n] "whole CI*"] end] eq "70.0"}
check "rest is the whole less the configurations" \
    {[lindex [lsearch -inline [split $output \n] "build and unit tests*"] end] eq "27.0"}
check "within budget says nothing" {![string match "*over budget*" $output]}

lassign [table whole failed big] status reordered
check "order does not change the rest" \
    {[lsearch -inline [split $reordered \n] "build and unit tests*"] eq [lsearch -inline [split $output \n] "build and unit tests*"]}

# ------------------------------------------------------------------------------
# Over budget
# ------------------------------------------------------------------------------

set over [file join $work over.time]
set channel [open $over w]
puts $channel "900.0 12000.0 100.0"
close $channel
lassign [list {*}[catch {exec tclsh $script $over [file join $cases ci_times_big.time]} text] $text] code text
check "over 200 processor-minutes is said" {[string match "*processor time over budget*" $text]}

# ------------------------------------------------------------------------------
# Missing and garbled records fail
# ------------------------------------------------------------------------------

check "missing record fails" {[lindex [table whole nosuch] 0] eq "error"}
check "garbled record fails" {[lindex [table whole garbled] 0] eq "error"}
check "no configuration fails" {[lindex [table whole] 0] eq "error"}

finish $work
