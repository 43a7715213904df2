# ==============================================================================
# common.tcl  Counters, checks and scratch folder of the unit tests
# ==============================================================================

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

# Scratch folder of one test run, under TMPDIR
proc work_folder {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base $name.[pid]]
    file mkdir $folder
    return $folder
}

proc finish {work} {
    global passed failed
    file delete -force $work
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
