# ==============================================================================
# widen.tcl  Stage switch scaling, widen bench and width sweep
# ==============================================================================
#
#   tclsh scripts/widen.tcl double IN OUT           write IN with the stage MOS doubled
#   tclsh scripts/widen.tcl scale FACTOR IN OUT     write IN with the stage MOS scaled
#   tclsh scripts/widen.tcl run                     the widen bench under signoff
#   tclsh scripts/widen.tcl sweep                   the width sweep under signoff

source [file join [file dirname [info script]] files.tcl]
source [file join [file dirname [info script]] spice.tcl]

set stages   {ccp_stage}
set switches {xmna xmnb xmpa xmpb}
set factors  {0.5 0.71 1 1.41 2}

# ------------------------------------------------------------------------------
# Netlist scaling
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

# A plain positive number, so that a garbled factor never reaches a netlist
proc scale_factor {text} {
    if {![regexp {^[+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$} $text]} {
        error "not a scale factor: $text"
    }
    set factor [expr {double($text)}]
    if {$factor <= 0 || $factor == Inf} {
        error "not a positive finite scale factor: $text"
    }
    return $factor
}

# Width and junction areas scale, and each perimeter grows by twice the added width.
proc scale_device {line factor} {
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
        lset words $at "$key=[expr {$factor * [number $value]}]"
    }
    foreach key {ps pd} {
        lassign [dict get $sizes $key] at value
        lset words $at "$key=[expr {[number $value] + 2.0 * ($factor - 1.0) * $width}]"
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

proc scale_stages {text stages factor} {
    set factor [scale_factor $factor]
    set output {}
    set inside ""
    set scaled 0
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
            set line [scale_device $line $factor]
            incr scaled
        }
        lappend output $line
    }
    if {$inside ne ""} {
        error "subcircuit $inside is never closed"
    }
    if {$scaled == 0} {
        error "no MOS found in [join $stages {, }]"
    }
    return [join $output \n]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# One figure that a deck printed as "name = value"
proc figure {log name} {
    set pattern {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^$name\\s*=\\s*($pattern)\\s*\$" $log -> value]} {
        error "no $name"
    }
    return $value
}

proc pump_figures {name netlist names} {
    global env
    set log [run_deck $name bench/pump.sp $netlist]
    set values {}
    foreach figure_name $names {
        if {[catch {figure $log $figure_name} value]} {
            error "$value in [file join $env(SIGNOFF_DIR) $name.log]"
        }
        lappend values $value
    }
    return $values
}

proc require_env {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
}

# ------------------------------------------------------------------------------
# Widen bench
# ------------------------------------------------------------------------------

proc run_bench {stages} {
    global env
    require_env
    set wide [file join $env(SIGNOFF_DIR) wide.spice]
    write_file $wide [scale_stages [read_file $env(SIGNOFF_NETLIST)] $stages 2]
    set chosen [pump_figures chosen $env(SIGNOFF_NETLIST) vout_open]
    set doubled [pump_figures doubled $wide vout_open]
    puts "vout_chosen = $chosen"
    puts "vout_doubled = $doubled"
    puts "drop_pct = [expr {100.0 * ($chosen - $doubled) / $chosen}]"
}

# ------------------------------------------------------------------------------
# Width sweep
# ------------------------------------------------------------------------------

# Figures are named by the factor in hundredths (reverse_pct_071 at 0.71).
proc factor_tag {factor} {
    format %03d [expr {round(100.0 * [scale_factor $factor])}]
}

# One pump run a width, one after the other, so a corner holds one ngspice.
proc run_sweep {stages factors} {
    global env
    require_env
    foreach factor $factors {
        set tag [factor_tag $factor]
        set netlist [file join $env(SIGNOFF_DIR) width_$tag.spice]
        write_file $netlist [scale_stages [read_file $env(SIGNOFF_NETLIST)] $stages $factor]
        lassign [pump_figures width_$tag $netlist {vout_open reverse_pct}] vout reverse
        puts "vout_open_$tag = $vout"
        puts "reverse_pct_$tag = $reverse"
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# The tests source this file in an interpreter of their own and skip this part.
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

switch -- [lindex $argv 0] {
    double {
        if {[llength $argv] != 3} {
            puts stderr "usage: widen.tcl double IN OUT"
            exit 2
        }
        write_file [lindex $argv 2] [scale_stages [read_file [lindex $argv 1]] $stages 2]
    }
    scale {
        if {[llength $argv] != 4} {
            puts stderr "usage: widen.tcl scale FACTOR IN OUT"
            exit 2
        }
        lassign [lrange $argv 1 end] factor input output
        write_file $output [scale_stages [read_file $input] $stages $factor]
    }
    run {
        run_bench $stages
    }
    sweep {
        run_sweep $stages $factors
    }
    default {
        puts stderr "usage: widen.tcl double IN OUT | scale FACTOR IN OUT | run | sweep"
        exit 2
    }
}
