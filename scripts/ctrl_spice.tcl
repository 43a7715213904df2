#!/usr/bin/env tclsh
# =============================================================================
# ctrl_spice.tcl  Yosys JSON netlist to kit-cell SPICE subcircuit
# =============================================================================

source [file join [file dirname [info script]] files.tcl]

package require Tcl 8.6
package require json

lassign $argv json_file kit_file out_file top
if {$out_file eq ""} {
  puts stderr "usage: ctrl_spice.tcl NETLIST.json KIT.spice OUT.spice \[TOP\]"
  exit 2
}
if {$top eq ""} {
  set top ccp_ctrl
}

set supply_net {VPWR VDD VPB VDD VGND VSS VNB VSS}

proc fail {message} {
  puts stderr "ctrl_spice: $message"
  exit 1
}

# -----------------------------------------------------------------------------
# Kit pin order
# -----------------------------------------------------------------------------

# Definitions can run over continuation lines, so lines are joined first.
proc kit_pins {path} {
  set text [regsub -all {\n\+} [read_file $path] " "]
  set pins [dict create]
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
      set ports {}
      foreach word $rest {
        if {[string first = $word] >= 0} break
        lappend ports $word
      }
      dict set pins $name $ports
    }
  }
  return $pins
}

# -----------------------------------------------------------------------------
# Net names
# -----------------------------------------------------------------------------

# Ports keep their name in capitals, a bus bit gets its index appended
# (trim[2] becomes TRIM2). Other nets keep a public name where Yosys has one.
proc spice_name {name} {
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

set modules [dict get [json::json2dict [read_file $json_file]] modules]
if {![dict exists $modules $top]} {
  fail "module $top not found in $json_file"
}
set module [dict get $modules $top]
set kit [kit_pins $kit_file]

set net_of [dict create]
set port_list {}
dict for {port info} [dict get $module ports] {
  set bits [dict get $info bits]
  set base [string toupper [spice_name $port]]
  set index 0
  foreach bit $bits {
    if {![string is integer -strict $bit]} {
      fail "port $port is tied to constant $bit"
    }
    set name [expr {[llength $bits] > 1 ? "$base$index" : $base}]
    if {[dict exists $net_of $bit]} {
      fail "ports [dict get $net_of $bit] and $name share one net"
    }
    dict set net_of $bit $name
    lappend port_list $name
    incr index
  }
}

dict for {net info} [dict get $module netnames] {
  if {[dict get $info hide_name]} continue
  set bits [dict get $info bits]
  set index 0
  foreach bit $bits {
    if {[string is integer -strict $bit] && ![dict exists $net_of $bit]} {
      set name [spice_name $net]
      if {[llength $bits] > 1} {
        append name _$index
      }
      dict set net_of $bit $name
    }
    incr index
  }
}

# Unconnected pins are allowed only on outputs, so the direction comes from
# the liberty blackbox that Yosys wrote beside the design.
proc pin_direction {type pin} {
  global modules
  if {[dict exists $modules $type ports $pin direction]} {
    return [dict get $modules $type ports $pin direction]
  }
  return unknown
}

proc net {bit} {
  global net_of
  if {![string is integer -strict $bit]} {
    fail "constant $bit reaches a cell pin, map it to a tie cell first"
  }
  if {![dict exists $net_of $bit]} {
    dict set net_of $bit n$bit
  }
  return [dict get $net_of $bit]
}

# -----------------------------------------------------------------------------
# Instances
# -----------------------------------------------------------------------------

set lines {}
set count [dict create]
dict for {instance info} [dict get $module cells] {
  set type [dict get $info type]
  if {![dict exists $kit $type]} {
    fail "cell $instance of type $type is not in $kit_file"
  }
  set connections [dict get $info connections]
  set nodes {}
  foreach pin [dict get $kit $type] {
    if {[dict exists $supply_net $pin]} {
      lappend nodes [dict get $supply_net $pin]
    } elseif {[dict exists $connections $pin]} {
      set bits [dict get $connections $pin]
      if {[llength $bits] != 1} {
        fail "pin $pin of $instance is [llength $bits] bits wide"
      }
      lappend nodes [net [lindex $bits 0]]
    } elseif {[pin_direction $type $pin] eq "output"} {
      lappend nodes [spice_name ${instance}_$pin]
    } else {
      fail "input $pin of $instance ($type) is not connected"
    }
  }
  foreach pin [dict keys $connections] {
    if {$pin ni [dict get $kit $type]} {
      fail "pin $pin of $instance is not a pin of $type"
    }
  }
  lappend lines "X[spice_name $instance] $nodes $type"
  dict incr count $type
}

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

proc wrap {words} {
  set out {}
  set line ""
  foreach word $words {
    if {$line ne "" && [string length "$line $word"] > 78} {
      lappend out $line
      set line "+"
    }
    set line [expr {$line eq "" ? $word : "$line $word"}]
  }
  lappend out $line
  return [join $out "\n"]
}

set channel [open $out_file w]
puts $channel "* $top: generated by scripts/synth_ctrl.tcl and scripts/ctrl_spice.tcl"
puts $channel "* from [file tail $json_file], do not edit"
puts $channel "*"
dict for {type number} [lsort -stride 2 -index 0 $count] {
  puts $channel [format "* %-32s %3d" $type $number]
}
puts $channel ""
puts $channel [wrap [concat .subckt $top $port_list VDD VSS]]
foreach line [lsort -dictionary $lines] {
  puts $channel [wrap $line]
}
puts $channel ".ends $top"
close $channel

puts "ctrl_spice: wrote $out_file ([llength $lines] cells)"
