# ==============================================================================
# widen.tcl  Open-loop drop with every stage switch twice as wide
# ==============================================================================
#
#   tclsh scripts/widen.tcl double IN OUT     write IN with the stage MOS doubled
#   tclsh scripts/widen.tcl run               the widen bench under signoff

source [file join [file dirname [info script]] files.tcl]
source [file join [file dirname [info script]] spice.tcl]

set stages   {ccp_stage}
set switches {xmna xmnb xmpa xmpb}

# ------------------------------------------------------------------------------
# Netlist doubling
# ------------------------------------------------------------------------------

# Join continuation lines, so that every device is one logical line.
proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc number {text} {
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix ne "" && $suffix ne "u"} {
        error "unexpected unit on a size in um: $text"
    }
    return $value
}

# Width and junction areas double, and each perimeter grows by twice the added width.
proc double_device {line} {
    set words [regexp -all -inline {\S+} $line]
    set sizes [dict create]
    set index 0
    foreach word $words {
        if {[regexp {^([a-zA-Z]+)=(.+)$} $word -> key value]} {
            dict set sizes [string tolower $key] [list $index $value]
        }
        incr index
    }
    foreach key {w as ad ps pd} {
        if {![dict exists $sizes $key]} {
            error "MOS without $key: $line"
        }
    }
    set width [number [lindex [dict get $sizes w] 1]]
    foreach key {w as ad} {
        lassign [dict get $sizes $key] at value
        lset words $at "$key=[expr {2.0 * [number $value]}]"
    }
    foreach key {ps pd} {
        lassign [dict get $sizes $key] at value
        lset words $at "$key=[expr {[number $value] + 2.0 * $width}]"
    }
    return [join $words " "]
}

# A main switch is named as in the schematic, or, in an extracted netlist,
# is a MOS from a flying node to a stage port.
proc is_switch {words} {
    if {[lsearch -exact $::switches [string tolower [lindex $words 0]]] >= 0} {
        return 1
    }
    if {![regexp {sky130_fd_pr__[np]fet_} [join $words]]} {
        return 0
    }
    set nodes [string tolower [lrange $words 1 3]]
    set flying 0
    set port 0
    foreach node $nodes {
        if {$node in {fa fb}} {
            incr flying
        } elseif {$node in {ina inb outa outb}} {
            incr port
        }
    }
    return [expr {$flying > 0 && $port > 0}]
}

proc double_stages {text stages} {
    set output {}
    set inside ""
    set doubled 0
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                error "subcircuit [lindex $words 1] opens inside $inside"
            }
            set inside [lindex $words 1]
        } elseif {$first eq ".ends"} {
            if {$inside eq ""} {
                error ".ends outside a subcircuit"
            }
            set inside ""
        } elseif {[lsearch -exact $stages $inside] >= 0 && [is_switch $words]} {
            set line [double_device $line]
            incr doubled
        }
        lappend output $line
    }
    if {$inside ne ""} {
        error "subcircuit $inside is never closed"
    }
    if {$doubled == 0} {
        error "no MOS found in [join $stages {, }]"
    }
    return [join $output \n]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# Run the pump deck on one netlist and return its open-loop output.
proc open_loop {name netlist} {
    global env
    set found [regexp -line {^vout_open\s*=\s*(\S+)$} [run_deck $name bench/pump.sp $netlist] -> value]
    if {!$found || ![string is double -strict $value]} {
        error "no vout_open in [file join $env(SIGNOFF_DIR) $name.log]"
    }
    return $value
}

proc run_bench {stages} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set wide [file join $env(SIGNOFF_DIR) wide.spice]
    write_file $wide [double_stages [read_file $env(SIGNOFF_NETLIST)] $stages]
    set chosen [open_loop chosen $env(SIGNOFF_NETLIST)]
    set doubled [open_loop doubled $wide]
    puts "vout_chosen = $chosen"
    puts "vout_doubled = $doubled"
    puts "drop_pct = [expr {100.0 * ($chosen - $doubled) / $chosen}]"
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

switch -- [lindex $argv 0] {
    double {
        if {[llength $argv] != 3} {
            puts stderr "usage: widen.tcl double IN OUT"
            exit 2
        }
        write_file [lindex $argv 2] [double_stages [read_file [lindex $argv 1]] $stages]
    }
    run {
        run_bench $stages
    }
    default {
        puts stderr "usage: widen.tcl double IN OUT | run"
        exit 2
    }
}
