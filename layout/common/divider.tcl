# ==============================================================================
# divider.tcl  Drawing of an output divider: string, compensation, tap selector
# ==============================================================================
#
# Shared by layout/ccp_divider.tcl and layout/ccp3_divider.tcl, which call
#
#   divider_draw CELL NETLIST
#
# Coordinates are in um, with the cell's lower left corner at the origin.
# The divider is read from its schematic: the string's XR lines give the units
# in order from VOUT to VSS, with their lengths and the nodes between them,
# XCT and XCB give the compensation capacitors, and the .subckt line the
# ports. The tap selector is build/layout/ccp_tapsel.gds, placed whole.
#
#   top         the string, one row of units, in a substrate tap ring;
#               VOUT (and HALF) on metal 3 at the top edge
#   bottom      XCT at the left, ccp_tapsel under the taps, XCB at the right;
#               TAP, SEL0..SEL7, VDD and VSS on the tap selector's bottom edge
#
# Each tap comes down from its unit's head on one straight metal 3 wire to its
# bar of the tap selector's bus, and the wire of tap3 meets the top plates of
# both capacitors there on metal 4.

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

# Lines of one subcircuit, continuations joined
proc divider_lines {netlist cell} {
    set file [open $netlist]
    set text [read $file]
    close $file
    set lines {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        }
        if {$inside} {
            lappend lines $words
        }
        if {$first eq ".ends"} {
            set inside 0
        }
    }
    if {![llength $lines]} {
        error "divider: no subcircuit $cell in $netlist"
    }
    return $lines
}

# Value of key=value among the words of an element line
proc divider_value {words key} {
    foreach word $words {
        if {[regexp "^$key=(\\S+)\$" $word -> value]} {
            return $value
        }
    }
    error "divider: no $key= in [join $words]"
}

# Ports, string units {name upper lower l} from VOUT to VSS, capacitors
proc divider_read {netlist cell} {
    set ports {}
    set units {}
    set caps  [dict create]
    foreach words [divider_lines $netlist $cell] {
        set name [lindex $words 0]
        if {[string tolower $name] eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[string match -nocase XR* $name]} {
            if {[lindex $words 4] ne "sky130_fd_pr__res_high_po" || [divider_value $words w] != 1} {
                error "divider: $name is not a 1 um res_high_po unit"
            }
            lappend units [list $name [lindex $words 1] [lindex $words 2] [divider_value $words l]]
        } elseif {[string match -nocase XC* $name]} {
            dict set caps $name [dict create top [lindex $words 1] bottom [lindex $words 2] \
                                     w [divider_value $words w] l [divider_value $words l]]
        }
    }

    # One chain from VOUT to VSS
    set node VOUT
    foreach unit $units {
        lassign $unit name upper lower
        if {$upper ne $node} {
            error "divider: $name starts at $upper, not at $node where the string stands"
        }
        set node $lower
    }
    if {$node ne "VSS"} {
        error "divider: the string ends at $node, not at VSS"
    }
    foreach {name top bottom} {XCT tap3 VOUT XCB tap3 VSS} {
        if {![dict exists $caps $name] || [dict get $caps $name top] ne $top \
                || [dict get $caps $name bottom] ne $bottom} {
            error "divider: $cell has no $name from $top (top plate) to $bottom"
        }
    }
    return [list $ports $units $caps]
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# Every unit is res_high_po of one width, 1 um, so that the tap ratios hold
# over process and temperature: a width error, the heads' resistance and the
# body's temperature coefficient scale every unit alike. The kit's Magic has
# generators for the model's fixed widths only (0p35 to 5p73); they differ in
# nothing but the width, so the 1p41 one is asked for a 1 um body. Magic
# extracts it as the generic sky130_fd_pr__res_high_po w=1 with the schematic's
# l, since the fixed-width devices claim only their own widths.
#
# A unit of body length l is l + 4.16 um of poly: l - 0.16 of P+ poly body and
# a 2.16 um head at each end, with a slot contact, li and metal 1 on it.

set divider_pitch 1.48
set divider_head  2.16
array set divider_drawn {}

proc divider_unit {cell l} {
    global divider_drawn
    set name ${cell}_res_l[string map {. p} $l]
    if {![info exists divider_drawn($name)]} {
        set divider_drawn($name) 1
        load $name -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__res_high_po_1p41_draw \
            [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
                 [list w 1 l $l wmin 1 wmax 1 guard 0]]
        load $cell -silent
    }
    return $name
}

# Height of a unit's poly, and the centre of its metal 1 head at either end
proc divider_height {l} {
    global divider_head
    return [expr {$l - 0.16 + 2 * $divider_head}]
}

proc divider_head_y {base l end} {
    set middle 1.08
    if {$end eq "bottom"} {
        return [expr {$base + $middle}]
    }
    return [expr {$base + [divider_height $l] - $middle}]
}

# Metal 1 over a head, 0.9 um wide, from 0.03 to 2.135 um in from the end
proc divider_head_m1 {x base l end} {
    if {$end eq "bottom"} {
        set y1 [expr {$base + 0.03}]
        set y2 [expr {$base + 2.135}]
    } else {
        set top [expr {$base + [divider_height $l]}]
        set y1 [expr {$top - 2.135}]
        set y2 [expr {$top - 0.03}]
    }
    return [list [expr {$x - 0.45}] $y1 [expr {$x + 0.45}] $y2]
}

# Centre of unit j in the row, from the first dummy's centre x0
proc divider_x {j} {
    global divider_pitch divider_x0
    return [expr {$divider_x0 + $j * $divider_pitch}]
}

# End of unit j that holds its upper or lower node. Unit j holds its upper
# node at its top head when j is odd, so the joins alternate: at the bottom
# after odd units, at the top after even ones.
proc divider_end {j which} {
    set odd [expr {$j % 2}]
    if {$which eq "upper"} {
        return [expr {$odd ? "top" : "bottom"}]
    }
    return [expr {$odd ? "bottom" : "top"}]
}

# Place a unit with its poly's bottom on base
proc divider_place_unit {cell l x base} {
    set name [divider_unit $cell $l]
    set y [expr {$base + [divider_height $l] / 2.0}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
    select clear
}

# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------

proc divider_via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc divider_via3 {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
}

# Metal 1 to metal 3
proc divider_stack {x y} {
    via1 $x $y
    divider_via2 $x $y
}

# Substrate tap strip between two corners, contacts along its long side
proc divider_ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li  $x1 $y1 $x2 $y2
    rect m1  $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psc [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        box [um [expr {$x1 + 0.3}]] [um [expr {$cy - 0.085}]] [um [expr {$x2 - 0.3}]] [um [expr {$cy + 0.085}]]
    } else {
        rect psc [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        box [um [expr {$cx - 0.085}]] [um [expr {$y1 + 0.3}]] [um [expr {$cx + 0.085}]] [um [expr {$y2 - 0.3}]]
    }
    sky130::mcon_draw
}

# A label's rectangle in a cell, in um
proc divider_label_box {cell name} {
    load $cell -silent
    box values 0 0 0 0
    findlabel $name
    set values {}
    foreach value [box values] {
        lappend values [magic::i2u $value]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Generator MIM of side s about its centre: metal 3 bottom plate
# +-(s/2 + 0.93) x +-(s/2 + 0.2); top plate on metal 4 from -(s/2 + 0.535) to
# s/2 + 0.075 in x and +-(s/2 - 0.195) in y; the bottom plate also comes up to
# a metal 4 strip from s/2 + 0.43 to s/2 + 0.91 in x.

proc divider_mim {cell name s} {
    set mim ${cell}_mim_[string map {. p} $s]
    load $mim -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $s l $s]]
    load $cell -silent
    return $mim
}

# Place a MIM by its centre; a flipped one has its bottom plate strip on the left
proc divider_place_mim {mim x y flip} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $mim child 0 0
    if {$flip} {
        sideways
    }
    select clear
}

# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

proc divider_draw {cell netlist} {
    global divider_pitch divider_x0

    lassign [divider_read $netlist $cell] ports units caps
    gds read build/layout/ccp_tapsel.gds
    load $cell -silent
    set count [llength $units]

    # --------------------------------------------------------------------------
    # Floor plan
    # --------------------------------------------------------------------------
    # The row: unit j from 1 to count in string order, VOUT end on the left,
    # with a dummy (j = 0 and count + 1) at each end. All units stand upright
    # with their bottom heads on one line, so fine units are short and long
    # ones tall.

    set ring    0.6   ;# substrate tap ring, metal 1 width
    set clear   1.0   ;# poly to ring
    set gap     2.5   ;# between the bottom blocks and the ring

    # lengths with the dummies, which copy their neighbours
    set lengths [list [lindex $units 0 3]]
    foreach unit $units {
        lappend lengths [lindex $unit 3]
    }
    lappend lengths [lindex $units end 3]
    set tallest [tcl::mathfunc::max {*}[lmap l $lengths {divider_height $l}]]

    set divider_x0 [expr {$ring + $clear + 0.5}]
    set row_right [expr {[divider_x [expr {$count + 1}]] + 0.5}]
    set width [expr {$row_right + $clear + $ring}]

    # Where each named node is the upper end of a unit
    set unit_of [dict create]
    set j 0
    foreach unit $units {
        incr j
        dict set unit_of [lindex $unit 1] $j
    }

    # --------------------------------------------------------------------------
    # Bottom blocks: tap selector and capacitors
    # --------------------------------------------------------------------------

    set tapsel_box [divider_label_box ccp_tapsel VSS]
    set tapsel_w   [lindex $tapsel_box 2]
    set bars {}
    for {set k 0} {$k < 8} {incr k} {
        lassign [divider_label_box ccp_tapsel tap$k] bx1 by1 bx2 by2
        lappend bars [expr {($by1 + $by2) / 2.0}]
    }
    set tapsel_h [expr {[tcl::mathfunc::max {*}$bars] + 0.4}]

    # The tap selector sits under the middle of the taps
    set tap_x {}
    for {set k 0} {$k < 8} {incr k} {
        lappend tap_x [divider_x [dict get $unit_of tap$k]]
    }
    set tapsel_x [expr {([lindex $tap_x 0] + [lindex $tap_x 7]) / 2.0 - $tapsel_w / 2.0}]
    set tapsel_x [expr {round($tapsel_x / 0.01) * 0.01}]
    foreach x $tap_x k {0 1 2 3 4 5 6 7} {
        if {$x < $tapsel_x + 0.5 || $x > $tapsel_x + $tapsel_w - 0.5} {
            error "divider: tap$k at x = $x lies beyond the tap bus of ccp_tapsel"
        }
    }

    load $cell -silent
    box [um $tapsel_x] 0 [um $tapsel_x] 0
    getcell ccp_tapsel child 0 0
    select clear

    # XCT at the left end under VOUT, flipped so that its top plate faces
    # the tap selector; XCB at the right end
    set st [dict get $caps XCT w]
    set sb [dict get $caps XCB w]
    set xct [divider_mim $cell XCT $st]
    set xcb [divider_mim $cell XCB $sb]
    set xct_x [expr {$st / 2.0 + 0.93}]
    set xct_y [expr {$st / 2.0 + 0.2}]
    set xcb_x [expr {$width - $sb / 2.0 - 0.93}]
    set xcb_y [expr {$sb / 2.0 + 0.2}]
    if {$xct_x + $st / 2.0 + 0.93 > $tapsel_x - 2.0 \
            || $xcb_x - $sb / 2.0 - 0.93 < $tapsel_x + $tapsel_w + 2.0} {
        error "divider: the capacitors do not fit beside the tap selector"
    }
    divider_place_mim $xct $xct_x $xct_y 1
    divider_place_mim $xcb $xcb_x $xcb_y 0
    load $cell -silent

    set blocks_h [tcl::mathfunc::max $tapsel_h [expr {2 * $xct_y}] [expr {2 * $xcb_y}]]

    # --------------------------------------------------------------------------
    # String
    # --------------------------------------------------------------------------
    # For matching, since the taps need ratios and not values: one width, one
    # orientation (upright) and one row at one pitch, so that a gradient
    # across the die, the poly etch and the implant act on every unit alike.
    # A dummy at each end, shorted to VSS so that LVS drops it, gives the end
    # units a neighbour at the same pitch, so every unit sees the same
    # neighbours on both sides; only where fine units meet long ones is a
    # neighbour taller.

    set ring_y1 [expr {$blocks_h + $gap}]
    set base    [expr {$ring_y1 + $ring + $clear}]
    set ring_y2 [expr {$base + $tallest + $clear}]
    set height  [expr {$ring_y2 + $ring}]

    for {set j 0} {$j <= $count + 1} {incr j} {
        divider_place_unit $cell [lindex $lengths $j] [divider_x $j] $base
    }
    load $cell -silent

    # Substrate tap ring on VSS: the string is poly on field oxide over the
    # p-substrate, and the ring holds the substrate under it at VSS
    divider_ptap 0 $ring_y1 $width [expr {$ring_y1 + $ring}]
    divider_ptap 0 $ring_y2 $width $height
    divider_ptap 0 $ring_y1 $ring $height
    divider_ptap [expr {$width - $ring}] $ring_y1 $width $height

    # Serpentine joins in metal 1
    for {set j 1} {$j < $count} {incr j} {
        set next [expr {$j + 1}]
        set end  [divider_end $j lower]
        set la [lindex $lengths $j]
        set lb [lindex $lengths $next]
        set xa [divider_x $j]
        set xb [divider_x $next]
        if {$end eq "bottom" || $la == $lb} {
            lassign [divider_head_m1 $xa $base $la $end] x1 y1
            lassign [divider_head_m1 $xb $base $lb $end] - - x2 y2
            rect m1 $x1 $y1 $x2 $y2
        } else {
            # A fine unit next to a long one at the top: up the fine unit's
            # own column to the long unit's head
            if {$la < $lb} {
                set short $xa; set tall $xb; set lt $lb; set ls $la
            } else {
                set short $xb; set tall $xa; set lt $la; set ls $lb
            }
            lassign [divider_head_m1 $short $base $ls top] x1 y1 x2
            lassign [divider_head_m1 $tall $base $lt top] t1 ty1 t2 ty2
            rect m1 $x1 $y1 $x2 $ty2
            rect m1 [expr {min($x1, $t1)}] $ty1 [expr {max($x2, $t2)}] $ty2
        }
    }

    # Dummies: both heads to the ring
    foreach j [list 0 [expr {$count + 1}]] {
        set l [lindex $lengths $j]
        set x [divider_x $j]
        lassign [divider_head_m1 $x $base $l bottom] x1 - x2 y2
        rect m1 $x1 [expr {$ring_y1 + $ring}] $x2 $y2
        lassign [divider_head_m1 $x $base $l top] x1 y1 x2
        rect m1 $x1 $y1 $x2 $ring_y2
    }

    # VSS end of the string to the ring
    set l [lindex $lengths $count]
    set x [divider_x $count]
    set end [divider_end $count lower]
    lassign [divider_head_m1 $x $base $l $end] x1 y1 x2 y2
    if {$end eq "top"} {
        rect m1 $x1 $y1 $x2 $ring_y2
    } else {
        rect m1 $x1 [expr {$ring_y1 + $ring}] $x2 $y2
    }

    # --------------------------------------------------------------------------
    # Taps
    # --------------------------------------------------------------------------
    # Tap k is the upper end of the unit whose upper node is tapk. Its wire
    # runs straight down on metal 3 from that unit's head to bar k of the tap
    # selector; moving a tap along the string moves only this wire.

    set wire 0.4
    for {set k 0} {$k < 8} {incr k} {
        set wire_x($k) [divider_tap_wire [dict get $unit_of tap$k] $lengths $base [lindex $bars $k] $wire]
    }

    # tap3 to the top plates of both capacitors, on metal 4 along bar 3 from
    # the foot of its wire
    set y3 [lindex $bars 3]
    divider_via3 $wire_x(3) $y3
    hwire m4 [expr {$xct_x + $st / 2.0 - 1.0}] [expr {$xcb_x - $sb / 2.0 + 1.0}] $y3 1.0

    # --------------------------------------------------------------------------
    # VOUT, HALF and the capacitors' bottom plates
    # --------------------------------------------------------------------------

    # VOUT: the first unit's top head, straight down on metal 3 to the
    # bottom plate of XCT and up to the top edge
    set xv [divider_x 1]
    set yv [divider_head_y $base [lindex $lengths 1] top]
    divider_stack $xv $yv
    vwire m3 $xv [expr {2 * $xct_y - 0.5}] $height $wire
    pin VOUT m3 [expr {$xv - $wire / 2.0}] [expr {$height - 0.5}] [expr {$xv + $wire / 2.0}] $height

    # HALF, where the string has it: straight up to the top edge
    if {[lsearch $ports HALF] >= 0} {
        set j [dict get $unit_of HALF]
        if {[divider_end $j upper] ne "top"} {
            error "divider: HALF falls on a bottom head"
        }
        set xh [divider_x $j]
        set yh [divider_head_y $base [lindex $lengths $j] top]
        divider_stack $xh $yh
        vwire m3 $xh $yh $height $wire
        pin HALF m3 [expr {$xh - $wire / 2.0}] [expr {$height - 0.5}] [expr {$xh + $wire / 2.0}] $height
    }

    # XCB's bottom plate up to the ring on metal 3
    set xb [expr {$xcb_x + $sb / 2.0 - 1.0}]
    vwire m3 $xb [expr {2 * $xcb_y - 0.5}] [expr {$ring_y1 + $ring / 2.0}] 0.6
    divider_stack $xb [expr {$ring_y1 + $ring / 2.0}]

    # The tap selector's VSS rail up to the ring at both ends
    lassign $tapsel_box - vy1 - vy2
    foreach x [list [expr {$tapsel_x - 1.0}] [expr {$tapsel_x + $tapsel_w + 1.0}]] {
        rect m1 [expr {min($x - 0.3, $tapsel_x)}] $vy1 [expr {max($x + 0.3, $tapsel_x + $tapsel_w)}] $vy2
        vwire m1 $x $vy1 [expr {$ring_y1 + $ring}] 0.6
    }

    # --------------------------------------------------------------------------
    # Ports on the tap selector's bottom edge
    # --------------------------------------------------------------------------
    # Drawn again in this cell under each label, on the tap selector's metal

    foreach port $ports {
        if {$port in {VOUT HALF}} {
            continue
        }
        lassign [divider_label_box ccp_tapsel $port] x1 y1 x2 y2
        load $cell -silent
        set layer [expr {$port eq "VSS" ? "m1" : "m2"}]
        set x1 [expr {$x1 + $tapsel_x}]
        set x2 [expr {$x2 + $tapsel_x}]
        rect $layer $x1 $y1 $x2 $y2
        pin $port $layer $x1 $y1 $x2 $y2
    }
    load $cell -silent
}

# One tap's wire: a stack on the upper head of unit j, metal 3 straight down
# to the bar at height bar. Returns the wire's x.
proc divider_tap_wire {j lengths base bar wire} {
    set x [divider_x $j]
    set y [divider_head_y $base [lindex $lengths $j] [divider_end $j upper]]
    divider_stack $x $y
    vwire m3 $x $bar $y $wire
    divider_via2 $x $bar
    return $x
}
