# ==============================================================================
# ccp_cout.tcl  Layout of the 4.0 V output reservoir
# ==============================================================================
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccp_cout.tcl
#
# Coordinates are in um, with the capacitor of the lower left unit centred on
# the origin. The units stand in columns. In each column one met3 strap joins
# the bottom plates and one met4 strap the top plates, and both run on down
# past the last row to the buses under the array: VSS on met3 next to it and
# VOUT on met4 below that. The ports are the buses, so the level above comes
# in from the bottom edge on either metal. Metal 5 is left free.

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# The unit is the flying capacitors' 28.4 um square (1.63 pF at tt), within
# the generator's 30 um limit. Forty of them give 65 pF; five columns of eight
# put the buses on the short edge of the array.

set unit    28.4
set columns 5
set rows    8
set pitch_x 32.0   ;# a capacitor 1.94 um from its left neighbour's met3 (capm.11: 1.34)
set pitch_y 31.2   ;# 2.4 um between plates, 2.6 um from a capacitor to the next plate
set strap_w 10.0   ;# 15 mohm at most across a row gap
set bus_w   5.0
set gap     2.4

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common mim.tcl]

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# The generator's met3 plate reaches 0.2 um past the capacitor on three sides
# and 1.66 um on the right, where its bottom-plate contact stands.

load ccp_cout -silent
set cap [capcell ccp_cout_unit cap_mim_m3_1 mimcap $unit]
load ccp_cout -silent

set plate_half [expr {$unit / 2.0 + 0.2}]
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        putcap ccp_cout ccp_cout_unit $cap [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]
    }
}

# ------------------------------------------------------------------------------
# Straps and buses
# ------------------------------------------------------------------------------
# The straps run one gap past the last row, so that the units at both ends of
# a column meet the same strap as the others.

set vss_bus   [expr {-$plate_half - $gap - $bus_w / 2.0}]
set vout_bus  [expr {$vss_bus - $bus_w - $gap}]
set strap_top [expr {($rows - 1) * $pitch_y + $plate_half + $gap}]

for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch_x}]
    vwire m3 $x $vss_bus  $strap_top $strap_w
    vwire m4 $x $vout_bus $strap_top $strap_w
}

set left  [expr {-$plate_half}]
set right [expr {($columns - 1) * $pitch_x + $plate_half}]
hwire m3 [expr {$left + $bus_w / 2.0}] [expr {$right - $bus_w / 2.0}] $vss_bus $bus_w
hwire m4 [expr {$left + $bus_w / 2.0}] [expr {$right - $bus_w / 2.0}] $vout_bus $bus_w

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set h [expr {$bus_w / 2.0}]
pin VOUT m4 $left [expr {$vout_bus - $h}] $right [expr {$vout_bus + $h}]
pin VSS  m3 $left [expr {$vss_bus - $h}]  $right [expr {$vss_bus + $h}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ccp_cout.gds
quit -noprompt
