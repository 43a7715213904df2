# ==============================================================================
# run.tcl  Place and route ccp_ctrl with the stock ORFS flow
# ==============================================================================

source [file join [file dirname [info script]] .. scripts files.tcl]

set root    [file normalize [file join [file dirname [info script]] ..]]
set corners {slow fast}

# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

# The router writes one block for each violation left after routing, a
# "violation type:" line followed by indented detail lines.
proc drc_count {path} {
    set count 0
    foreach line [split [read_file $path] \n] {
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s} $line]} {
            error "unreadable line in $path: $line"
        }
    }
    return $count
}

# Unrouted and antenna nets added up, then the worst setup and hold slack of
# the corners
proc corner_figures {path} {
    global corners
    set slack [dict create]
    set faults [dict create]
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*(\w+)\s+(setup|hold)\s+([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*$} \
                 $line -> corner check value]} {
            dict set slack $check $corner $value
        } elseif {[regexp {^\s*(unrouted|antenna)\s+([0-9]+)\s*$} $line -> kind count]} {
            dict set faults $kind $count
        } else {
            error "unreadable line in $path: $line"
        }
    }
    set figures [list [expr {[fault_count $faults unrouted $path] + [fault_count $faults antenna $path]}]]
    foreach check {setup hold} {
        set worst {}
        foreach corner $corners {
            if {![dict exists $slack $check $corner]} {
                error "no $check slack of corner $corner in $path"
            }
            set value [dict get $slack $check $corner]
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
        lappend figures $worst
    }
    return $figures
}

proc fault_count {faults kind path} {
    if {![dict exists $faults $kind]} {
        error "no $kind count in $path"
    }
    return [dict get $faults $kind]
}

proc print_figures {drc_report corner_report} {
    lassign [corner_figures $corner_report] faults setup hold
    puts "violations = [expr {[drc_count $drc_report] + $faults}]"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

proc run_flow {} {
    global root env
    set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }

    # Every run starts from an empty folder
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work

    set variant base
    set log [file join $work flow.log]
    set start [clock seconds]
    cd $work
    set status [catch {
        exec make -f [file join $flow_home Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] \
            FLOW_VARIANT=$variant WORK_HOME=$work \
            NUM_CORES=[exec nproc] >& $log
    }]
    set seconds [expr {[clock seconds] - $start}]
    puts stderr "flow: $seconds s wall time, log in $log"
    if {$status} {
        error "the flow failed, see $log"
    }

    set reports [file join $work reports sky130hd ccp_ctrl $variant]
    print_figures [file join $reports 5_route_drc.rpt] [file join $reports 6_corners.rpt]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

set status [catch {
    switch -- [lindex $argv 0] {
        run {
            run_flow
        }
        figures {
            if {[llength $argv] != 3} {
                error "usage: run.tcl figures DRC CORNERS"
            }
            print_figures [lindex $argv 1] [lindex $argv 2]
        }
        default {
            error "usage: run.tcl run | figures DRC CORNERS"
        }
    }
} message]
if {$status} {
    puts stderr "run.tcl: $message"
    exit 1
}
