# ==============================================================================
# gen_divider_string.tcl  Types out the string of ccp_divider
# ==============================================================================
#
#   tclsh scripts/gen_divider_string.tcl
#
# Its output is pasted as the String section of netlist/ccp_divider.spice.

set taps {308 299 291 283 276 269 262 256}
set total 938
set upper [expr {$total - [lindex $taps 0]}]
proc groups {prefix node top bottom count} {
  # hundreds, tens and single units in series from top to bottom
  set lines {}
  set h [expr {$count / 100}]; set t [expr {($count % 100) / 10}]; set u [expr {$count % 10}]
  set nodes {}
  set n 0
  set parts {}
  for {set i 0} {$i < $h} {incr i} {lappend parts string100}
  for {set i 0} {$i < $t} {incr i} {lappend parts string10}
  for {set i 0} {$i < $u} {incr i} {lappend parts unit}
  set from $top
  set k 0
  foreach p $parts {
    incr k
    if {$k == [llength $parts]} {set to $bottom} else {set to ${node}_$k}
    if {$p eq "unit"} {
      lappend lines [format "XR%s%-3d %-10s %-10s VSS sky130_fd_pr__res_high_po w=1 l=2.5" $prefix $k $from $to]
    } else {
      lappend lines [format "X%s%-4d %-10s %-10s VSS %s" $prefix $k $from $to $p]
    }
    set from $to
  }
  return [join $lines \n]
}
puts "* upper string, $upper units"
puts [groups U upper VOUT tap0 $upper]
for {set k 0} {$k < 7} {incr k} {
  set c [expr {[lindex $taps $k] - [lindex $taps [expr {$k+1}]]}]
  puts "\n* tap$k to tap[expr {$k+1}], $c units"
  puts [groups T$k tap$k tap$k tap[expr {$k+1}] $c]
}
puts "\n* lower string, [lindex $taps 7] units"
puts [groups L lower tap7 VSS [lindex $taps 7]]
