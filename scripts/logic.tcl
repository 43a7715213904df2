# ==============================================================================
# logic.tcl  Logic bench and reset test of ccp_ctrl
# ==============================================================================
#
#   tclsh scripts/logic.tcl figure NAME LOG   one figure of a testbench log
#   tclsh scripts/logic.tcl run               the logic bench under signoff

source [file join [file dirname [info script]] files.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# ------------------------------------------------------------------------------
# Log figures
# ------------------------------------------------------------------------------

# A figure must be printed exactly once, as a whole number. A zero next to an
# $error line is refused too, because it would mean that the count was lost.
proc figure {name text} {
    set lines [regexp -all -inline -line "^$name\\s*=.*\$" $text]
    if {[llength $lines] == 0} {
        error "no $name line"
    }
    if {[llength $lines] > 1} {
        error "$name printed [llength $lines] times"
    }
    set line [lindex $lines 0]
    if {![regexp "^$name = (\[0-9\]+)\$" $line -> digits]} {
        error "garbled line: $line"
    }
    scan $digits %d value
    if {$value == 0 && [regexp -line {^ERROR:} $text]} {
        error "$name = 0 in a log with errors"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc simulate {name sources} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set image [file join $folder $name.vvp]
    set compile_log [file join $folder $name.compile.log]
    set log [file join $folder $name.log]
    if {[catch {exec iverilog -g2012 -Wno-timescale -o $image {*}$sources >& $compile_log}]} {
        error "$name does not compile, see $compile_log"
    }
    if {[catch {exec sh -c {cd "$1" && vvp -n "$2"} sh $folder $image >& $log}]} {
        error "$name stopped, see $log"
    }
    return [read_file $log]
}

proc run_bench {} {
    global env root
    foreach name {SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set rtl     [file join $root rtl ccp_ctrl.sv]
    set model   [file join $root model ccp_pump.sv]
    set netlist [file join $root build ccp_ctrl.v]
    set kit     [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    foreach path [list $rtl $model $netlist] {
        if {![file exists $path]} {
            error "missing $path"
        }
    }
    if {[file mtime $netlist] < [file mtime $rtl]} {
        error "$netlist is older than $rtl, run make ctrl"
    }

    # Closed loop on the RTL
    set text [simulate logic_tb [list [file join $root tests logic_tb.sv] $model $rtl]]
    set failures [figure failures $text]
    set checks [figure checks $text]
    if {$checks == 0} {
        error "logic_tb made no checks"
    }

    # Reset on the RTL and on the mapped netlist
    set reset [file join $root tests reset_tb.sv]
    set rtl_unknowns [figure unknowns [simulate reset_rtl [list $reset $rtl]]]
    set gate_unknowns [figure unknowns [simulate reset_gate [list -DFUNCTIONAL -DUNIT_DELAY=#1 \
        $reset $netlist [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]]]

    puts "checks = $checks"
    puts "failures = $failures"
    puts "unknowns_rtl = $rtl_unknowns"
    puts "unknowns_gate = $gate_unknowns"
    puts "unknowns = [expr {$rtl_unknowns + $gate_unknowns}]"
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

switch -- [lindex $argv 0] {
    figure {
        if {[llength $argv] != 3} {
            puts stderr "usage: logic.tcl figure NAME LOG"
            exit 2
        }
        puts [figure [lindex $argv 1] [read_file [lindex $argv 2]]]
    }
    run {
        run_bench
    }
    default {
        puts stderr "usage: logic.tcl figure NAME LOG | run"
        exit 2
    }
}
