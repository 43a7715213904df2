# ==============================================================================
# gen_divider_string.tcl  Types out the string of a divider
# ==============================================================================
#
#   tclsh scripts/gen_divider_string.tcl ccp|ccp3
#
# Its output is pasted as the String section of netlist/ccp_divider.spice or
# netlist/ccp3_divider.spice.

# Tap positions in fine units above VSS, string length, and the fine-unit
# position of a node that the string brings out (ccp3's half of VOUT)
set strings {
  ccp  {taps {308 299 291 283 276 269 262 256} total 938  half {}}
  ccp3 {taps {333 327 321 316 310 305 300 295} total 1306 half 653}
}

if {[llength $argv] != 1 || ![dict exists $strings [lindex $argv 0]]} {
  puts stderr "usage: gen_divider_string.tcl [join [dict keys $strings] |]"
  exit 2
}
set string [dict get $strings [lindex $argv 0]]
set taps  [dict get $string taps]
set total [dict get $string total]
set half  [dict get $string half]

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# Every unit has one head of fixed resistance, so a long unit must be longer
# than ten fine bodies to match ten fine units. The values are the kit model's
# at tt and 27 C (body length is l + 0.247 um).
set fine_l    2.5
set per_long  10
set head      299.47
set body_um   324.83
set long_l [expr {$per_long * ($fine_l + 0.247) - 0.247 \
                  + ($per_long - 1) * $head / $body_um}]
set long_l [format %.2f [expr {round($long_l / 0.005) * 0.005}]]

proc unit {name from to l} {
  format "%-7s %-10s %-10s VSS sky130_fd_pr__res_high_po w=1 l=%s" \
    $name $from $to $l
}

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

# Units in series from top to bottom, one length each
proc chain {prefix node top bottom parts} {
  set lines {}
  set from $top
  set k 0
  foreach l $parts {
    incr k
    if {$k == [llength $parts]} {set to $bottom} else {set to ${node}_$k}
    lappend lines [unit XR$prefix$k $from $to $l]
    set from $to
  }
  join $lines \n
}

# Long units at the far end, fine units next to the tap
proc partition {count} {
  global per_long long_l fine_l
  set long [expr {$count / $per_long}]
  set fine [expr {$count % $per_long}]
  set about "$long long"
  if {$fine > 0} {append about ", $fine fine"}
  list $about [lrepeat $long $long_l] [lrepeat $fine $fine_l]
}

set top_units [expr {$total - [lindex $taps 0]}]
if {$half eq ""} {
  lassign [partition $top_units] about long_parts fine_parts
  puts "* upper string, $top_units units ($about)"
  puts [chain U upper VOUT tap0 [concat $long_parts $fine_parts]]
} else {
  set over [expr {$total - $half}]
  lassign [partition $over] about long_parts fine_parts
  puts "* VOUT to HALF, $over units ($about)"
  puts [chain H upper VOUT HALF [concat $long_parts $fine_parts]]
  set under [expr {$half - [lindex $taps 0]}]
  lassign [partition $under] about long_parts fine_parts
  puts "\n* HALF to tap0, $under units ($about)"
  puts [chain U middle HALF tap0 [concat $long_parts $fine_parts]]
}

for {set k 0} {$k < 7} {incr k} {
  set next [expr {$k + 1}]
  set count [expr {[lindex $taps $k] - [lindex $taps $next]}]
  puts "\n* tap$k to tap$next, $count units"
  puts [chain T$k tap$k tap$k tap$next [lrepeat $count $fine_l]]
}

set lower [lindex $taps 7]
lassign [partition $lower] about long_parts fine_parts
puts "\n* lower string, $lower units ($about)"
puts [chain L lower tap7 VSS [concat $fine_parts $long_parts]]
