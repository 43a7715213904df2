# ==============================================================================
# draw.tcl  Drawing procs shared by the cell layouts
# ==============================================================================
#
# Coordinates are in um.

# ------------------------------------------------------------------------------
# Boxes and shapes
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

# Corners may come in either order
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    box [um [expr {$x - $w}]] [um [expr {$y - $h}]] [um [expr {$x + $w}]] [um [expr {$y + $h}]]
}

# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

proc mcon {x y} {
    centred $x $y 0.17 0.17
    sky130::mcon_draw
}

proc via1 {x y} {
    centred $x $y 0.26 0.26
    sky130::via1_draw
}

# met1 vertical into a met2 track: met1 is widened along y, met2 along x
proc track_via1 {x y} {
    centred $x $y 0.26 0.26
    paint via1
    centred $x $y 0.26 0.36
    paint m1
    centred $x $y 0.36 0.26
    paint m2
}

# Well tap strip along x, contacts on li and metal 1
proc tap {kind x1 x2 y} {
    lassign [dict get {p {psc psd} n {nsc nsd}} $kind] contact diffusion
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.125}] [expr {$x2 + 0.12}] [expr {$y + 0.125}]
    box [um [expr {$x1 + 0.2}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.2}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# ------------------------------------------------------------------------------
# Wires and pins
# ------------------------------------------------------------------------------

# Horizontal and vertical wires of a given width, centred on the line
proc hwire {layer x1 x2 y {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}
