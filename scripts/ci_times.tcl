# ==============================================================================
# ci_times.tcl  Wall and processor time of CI, by configuration
# ==============================================================================
#
#   tclsh scripts/ci_times.tcl TOTAL.time CONFIG.time...
#
# Each file holds the last line that /usr/bin/time -f "%e %U %S" wrote: wall,
# user and system seconds. A file that is missing or holds no such line stops
# the script, so an untimed configuration never reads as zero.

set budget_wall_min      25
set budget_processor_min 200

proc read_time {path} {
    if {![file readable $path]} {
        error "no time record $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set last [lindex $lines end]
    if {[llength $last] != 3} {
        error "$path: no wall, user and system seconds in '$last'"
    }
    foreach value $last {
        if {![string is double -strict $value] || $value < 0} {
            error "$path: '$value' is not a time"
        }
    }
    lassign $last wall user system
    return [list $wall [expr {$user + $system}]]
}

proc row {name wall processor} {
    format "%-22s %10.1f %15.1f" $name [expr {$wall / 60.0}] [expr {$processor / 60.0}]
}

if {[llength $argv] < 2} {
    puts stderr "usage: ci_times.tcl TOTAL.time CONFIG.time..."
    exit 2
}
if {[catch {
    lassign [read_time [lindex $argv 0]] total_wall total_processor
    set rows {}
    set configs_processor 0.0
    foreach path [lrange $argv 1 end] {
        lassign [read_time $path] wall processor
        lappend rows [row [file rootname [file tail $path]] $wall $processor]
        set configs_processor [expr {$configs_processor + $processor}]
    }
} message]} {
    puts stderr "ci_times: $message"
    exit 1
}

puts [format "%-22s %10s %15s" configuration wall_min processor_min]
puts [join $rows \n]
puts [row "build and unit tests" 0 [expr {$total_processor - $configs_processor}]]
puts [row "whole CI" $total_wall $total_processor]
set cores [exec nproc]
puts [format "budget: %d min on 8 cores (this machine has %d), %d processor-minutes" \
    $budget_wall_min $cores $budget_processor_min]
if {$total_processor / 60.0 > $budget_processor_min} {
    puts "processor time over budget"
}
if {$cores == 8 && $total_wall / 60.0 > $budget_wall_min} {
    puts "wall time over budget"
}
