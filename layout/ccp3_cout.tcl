# ==============================================================================
# ccp3_cout.tcl  Layout of the 5.0 V series output reservoir
# ==============================================================================
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccp3_cout.tcl
#
# Coordinates are in um, with the capacitors of the lower left pair centred on
# the origin. Each pair is a cap_mim_m3_1 unit (met3 under capm, VSS to MID)
# with a cap_mim_m3_2 unit (met4 under capm2, MID to VOUT) stacked exactly
# over it, so the lower unit's top plate and the upper unit's bottom plate
# are one met4 plate. The pairs stand in columns. In each column three
# straps join the plates, VSS on met3, MID on met4 and VOUT on met5, and run
# on down past the last row to the buses under the array: VSS next to it,
# then MID, then VOUT. The ports are the buses, so the level above comes in
# from the bottom edge, each net on its own metal.

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# The unit is the flying capacitors' 28.4 um square (1.63 pF at tt), within
# the generator's 30 um limit. 77 pairs give 125 pF a side, 62.5 pF in
# series; seven columns of eleven put the buses on the short edge of the
# array.

set unit    28.4
set columns 7
set rows    11
set pitch_x 34.0   ;# a top plate 2.48 um from the left neighbour's met5 contact (met5.2: 1.6)
set pitch_y 31.2   ;# 2.0 um between met4 plates, 2.4 um from a capacitor to the next plate
set strap_w 10.0   ;# 11 mohm at most across a row gap
set bus_w   5.0
set gap     2.4

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common mim.tcl]


# Bottom-plate contact erased with its met3, from 0.2 um past the capacitor
# to the edge of the cell
proc erase_contact {cell cap} {
    load $cell -silent
    lassign $cap x1 y1 x2 y2
    select top cell
    set s 0.005
    lassign [select bbox] bx1 by1 bx2 by2
    select clear
    box [um [expr {$x2 + 0.2}]] [um [expr {$by1 * $s}]] [um [expr {$bx2 * $s}]] [um [expr {$by2 * $s}]]
    erase via3
    erase m4
    erase m3
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# The lower unit's bottom-plate contact is erased: its met4 would stand
# 1.16 um from the upper capacitor (cap2m.11: 1.34) and on the upper unit's
# met4 plate. A square met3 plate 0.2 um round the capacitor remains. The
# upper unit keeps its contact, on the right, as a met5 tap of MID.

load ccp3_cout -silent
set lower_cap [capcell ccp3_cout_lower cap_mim_m3_1 mimcap $unit]
erase_contact ccp3_cout_lower $lower_cap
set upper_cap [capcell ccp3_cout_upper cap_mim_m3_2 mimcap2 $unit]
load ccp3_cout -silent

for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        set x [expr {$c * $pitch_x}]
        set y [expr {$r * $pitch_y}]
        putcap ccp3_cout ccp3_cout_lower $lower_cap $x $y
        putcap ccp3_cout ccp3_cout_upper $upper_cap $x $y
    }
}

# ------------------------------------------------------------------------------
# Straps and buses
# ------------------------------------------------------------------------------
# The straps run one gap past the last row, so that the pairs at both ends of
# a column meet the same straps as the others.

# the upper unit's met4 plate, the widest in the pair
set plate_half [expr {$unit / 2.0 + 0.4}]
set vss_bus    [expr {-$plate_half - $gap - $bus_w / 2.0}]
set mid_bus    [expr {$vss_bus - $bus_w - $gap}]
set vout_bus   [expr {$mid_bus - $bus_w - $gap}]
set strap_top  [expr {($rows - 1) * $pitch_y + $plate_half + $gap}]

for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch_x}]
    vwire m3 $x $vss_bus  $strap_top $strap_w
    vwire m4 $x $mid_bus  $strap_top $strap_w
    vwire m5 $x $vout_bus $strap_top $strap_w
}

set left  [expr {-$plate_half}]
set right [expr {($columns - 1) * $pitch_x + $plate_half}]
set h     [expr {$bus_w / 2.0}]
foreach {layer y} [list m3 $vss_bus m4 $mid_bus m5 $vout_bus] {
    hwire $layer [expr {$left + $h}] [expr {$right - $h}] $y $bus_w
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin VOUT m5 $left [expr {$vout_bus - $h}] $right [expr {$vout_bus + $h}]
pin MID  m4 $left [expr {$mid_bus - $h}]  $right [expr {$mid_bus + $h}]
pin VSS  m3 $left [expr {$vss_bus - $h}]  $right [expr {$vss_bus + $h}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ccp3_cout.gds
quit -noprompt
