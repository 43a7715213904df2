# ==============================================================================
# mim.tcl  MIM units placed by their capacitor
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# Generator unit of kind (cap_mim_m3_1 or _m3_2); returns the bounding box of
# its capacitor layer cap in the cell
proc capcell {name kind cap size} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw \
        [dict merge [sky130::sky130_fd_pr__${kind}_defaults] [list w $size l $size]]
    select top cell
    select area $cap
    set s 0.005
    set bbox {}
    foreach v [select bbox] {
        lappend bbox [expr {$v * $s}]
    }
    select clear
    return $bbox
}

# Unit placed in parent with its capacitor centred on x, y
proc putcap {parent cell cap x y} {
    lassign $cap x1 y1 x2 y2
    set ox [expr {$x - ($x1 + $x2) / 2.0}]
    set oy [expr {$y - ($y1 + $y2) / 2.0}]
    box [um $ox] [um $oy] [um $ox] [um $oy]
    getcell $cell child 0 0
    select clear
    load $parent -silent
}
