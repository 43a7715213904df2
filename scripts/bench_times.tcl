# ==============================================================================
# bench_times.tcl  Wall time of every bench run of a sign-off
# ==============================================================================
#
#   tclsh scripts/bench_times.tcl build/signoff/ccp
#
# Each run folder under spec/BENCH/ is timed from its first file to its last,
# which signoff writes when the run starts and when it ends.

set top [lindex $argv 0]
if {$top eq "" || ![file isdirectory [file join $top spec]]} {
    puts stderr "usage: bench_times.tcl SIGNOFF_FOLDER (with a spec folder)"
    exit 2
}

proc span {folder} {
    set times {}
    foreach path [glob -nocomplain -types f -directory $folder *] {
        lappend times [file mtime $path]
    }
    if {[llength $times] == 0} {
        return {}
    }
    set times [lsort -integer $times]
    return [expr {[lindex $times end] - [lindex $times 0]}]
}

puts [format "%-10s %-22s %8s" bench run seconds]
set total 0
foreach bench [lsort [glob -nocomplain -types d -directory [file join $top spec] *]] {
    foreach run [lsort -dictionary [glob -nocomplain -types d -directory $bench *]] {
        set seconds [span $run]
        if {$seconds eq ""} {
            continue
        }
        incr total $seconds
        puts [format "%-10s %-22s %8d" [file tail $bench] [file tail $run] $seconds]
    }
}
puts [format "%-33s %8d" "sum of run times" $total]
