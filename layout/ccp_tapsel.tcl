# ==============================================================================
# ccp_tapsel.tcl  Layout of the eight-way tap selector of the output dividers
# ==============================================================================
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccp_tapsel.tcl
#
# Coordinates are in um. Eight slices, one a code, run left to right from
# code 0. Each slice is an inverter (SEL to sel_n) and a transmission gate
# (tap to TAP): NMOS on the VSS rail below, PMOS on the VDD rail above, gates
# joined in li and drains collected in the channel between the two rows.
#
# Above the VDD rail lies the tap bus, one metal 2 bar a tap across the whole
# cell. A divider brings each tap down to its bar on a straight metal 3 wire,
# wherever along the bar its tap sits, so the bus is as wide as the widest tap
# span of the dividers that place this cell (52 fine units, 77 um, in
# ccp_divider). Each slice climbs to its own bar on metal 1.
#
#   top edge     tap7 .. tap0 bars (metal 2), labelled at the left end
#   bottom edge  VSS rail (metal 1); SEL0..SEL7, TAP and VDD on metal 2 stubs

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common draw.tcl]

# Metal 1 down to metal 3 through a via1 and a via2
proc via12 {x y} {
    via1 $x $y
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# One subcell for each kind and width, from the PDK generator, with the gate
# contact on the channel side (NMOS on top, PMOS below). Gate contacts carry
# li only, so metal 1 may cross them.

array set gate {}

proc device {kind width side} {
    global gate
    set cell ccp_tapsel_${kind}_w[string map {. p} $width]
    if {[info exists gate($cell)]} {
        return $cell
    }
    set top    [expr {$side eq "top"}]
    set params [dict create w $width l 0.15 m 1 nf 1 guard 0 \
                    topc $top botc [expr {1 - $top}] viagate 0]
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_01v8_draw \
        [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] $params]
    select top cell
    select area [string map {nfet nmos pfet pmos} $kind]
    set gate($cell) [select bbox]
    select clear
    return $cell
}

# Place a device with its gate centred on x and its channel-side diffusion
# edge on y (top edge of an NMOS, bottom edge of a PMOS)
proc place {kind width x y} {
    global gate
    set side [expr {$kind eq "nfet" ? "top" : "bottom"}]
    set cell [device $kind $width $side]
    load ccp_tapsel -silent
    lassign $gate($cell) x1 y1 x2 y2
    set reference [expr {$side eq "top" ? $y2 : $y1}]
    set origin [expr {$y - $reference * 0.005}]
    box [um $x] [um $origin] [um $x] [um $origin]
    getcell $cell child 0 0
    select clear
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Slices and the bus
set slices  8
set pitch   11.0
set width   [expr {$slices * $pitch}]
set bar_y0  9.2
set bar_dy  0.8
set bar_w   0.4

# Rows and rails
set rail    0.8
set row_n   2.2
set row_p   5.0
set well_y  4.2
set vdd_y1  6.8
set vdd_y2  7.6

# Channel levels
set gate_n  [expr {$row_n + 0.275}]
set gate_p  [expr {$row_p - 0.32}]
set tap_line 3.0
set sel_in  3.2
set riser_in 3.8
set riser_up 8.4

# Columns within a slice: SEL riser, inverter, sel_n turn, transmission gate
set col_sel 1.5
set col_inv 2.5
set col_neg 3.5
set col_tg  4.5

# Source and drain offset from a gate centre
set sd 0.22

# Devices, from netlist/ccp_tapsel.spice
set w_inv   0.42
set w_tg_n  0.42
set w_tg_p  1

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

load ccp_tapsel -silent

for {set k 0} {$k < $slices} {incr k} {
    set x0 [expr {$k * $pitch}]
    place nfet $w_inv  [expr {$x0 + $col_inv}] $row_n
    place pfet $w_inv  [expr {$x0 + $col_inv}] $row_p
    place nfet $w_tg_n [expr {$x0 + $col_tg}]  $row_n
    place pfet $w_tg_p [expr {$x0 + $col_tg}]  $row_p
}

load ccp_tapsel -silent

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------

rect nwell 0 $well_y $width [expr {$vdd_y2 + 0.3}]
tap p 0.3 [expr {$width - 0.3}] [expr {$rail / 2.0}]
tap n 0.3 [expr {$width - 0.3}] [expr {($vdd_y1 + $vdd_y2) / 2.0}]
rect m1 0 0 $width $rail
rect m1 0 $vdd_y1 $width $vdd_y2

# ------------------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------------------

set bottom_n [expr {$row_n - $w_inv}]
set top_p_inv [expr {$row_p + $w_inv}]
set top_p_tg  [expr {$row_p + $w_tg_p}]

for {set k 0} {$k < $slices} {incr k} {
    set x0  [expr {$k * $pitch}]
    set xs  [expr {$x0 + $col_sel}]
    set xi  [expr {$x0 + $col_inv}]
    set xn  [expr {$x0 + $col_neg}]
    set xt  [expr {$x0 + $col_tg}]

    # SEL: metal 2 from the bottom edge onto an li riser that joins the
    # inverter gates and the NMOS gate of the transmission gate
    vwire m2 $xs 0 $sel_in 0.26
    via1 $xs $sel_in
    mcon $xs $sel_in
    vwire li $xs [expr {$gate_n - 0.085}] [expr {$gate_p + 0.085}] 0.17
    hwire li $xs $xt $gate_n 0.17
    hwire li $xs $xi $gate_p 0.17

    # Inverter sources to the rails
    vwire m1 [expr {$xi - $sd}] [expr {$rail - 0.1}] [expr {$row_n - 0.1}]
    vwire m1 [expr {$xi - $sd}] [expr {$top_p_inv - 0.1}] [expr {$vdd_y1 + 0.1}]

    # sel_n: inverter drains, then across to the PMOS gate of the
    # transmission gate on li
    vwire m1 [expr {$xi + $sd}] [expr {$bottom_n + 0.1}] [expr {$top_p_inv - 0.1}]
    hwire m1 [expr {$xi + $sd}] $xn $gate_p 0.23
    mcon $xn $gate_p
    hwire li $xn $xt $gate_p 0.17

    # Transmission gate: tap on the left stripe, TAP on the right one, each
    # joining its NMOS and PMOS terminal across the channel
    foreach side {-1 1} {
        vwire m1 [expr {$xt + $side * $sd}] [expr {$bottom_n + 0.1}] [expr {$top_p_tg - 0.1}]
    }

    # TAP: up to the metal 3 line that joins the slices
    via12 [expr {$xt + $sd}] $tap_line

    # tap: metal 2 over the PMOS row and the VDD rail, then metal 1 up
    # through the bus to its own bar
    set xr [expr {$xt - $sd}]
    set bar [expr {$bar_y0 + $k * $bar_dy}]
    via1 $xr $riser_in
    vwire m2 $xr $riser_in $riser_up 0.26
    via1 $xr $riser_up
    vwire m1 $xr $riser_up $bar 0.26
    via1 $xr $bar
}

# TAP line
set tap_x1 [expr {$col_tg + $sd}]
set tap_x2 [expr {($slices - 1) * $pitch + $col_tg + $sd}]
hwire m3 $tap_x1 $tap_x2 $tap_line 0.4

# Tap bus
for {set k 0} {$k < $slices} {incr k} {
    hwire m2 [expr {$bar_w / 2.0}] [expr {$width - $bar_w / 2.0}] [expr {$bar_y0 + $k * $bar_dy}] $bar_w
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Every port but the taps on the bottom edge, where the level above reaches
# it with a straight route: SEL under its slice, TAP in the middle, VDD at
# the right end.

set tap_pin_x [expr {$slices / 2 * $pitch}]
via12 $tap_pin_x $tap_line
vwire m2 $tap_pin_x 0 $tap_line 0.26

set vdd_pin_x [expr {$width - 1.0}]
via1 $vdd_pin_x [expr {($vdd_y1 + $vdd_y2) / 2.0}]
vwire m2 $vdd_pin_x 0 [expr {($vdd_y1 + $vdd_y2) / 2.0}] 0.26

for {set k 0} {$k < $slices} {incr k} {
    set y [expr {$bar_y0 + $k * $bar_dy}]
    pin tap$k m2 0 [expr {$y - $bar_w / 2.0}] 1.0 [expr {$y + $bar_w / 2.0}]
}
pin TAP m2 [expr {$tap_pin_x - 0.13}] 0 [expr {$tap_pin_x + 0.13}] 0.4
for {set k 0} {$k < $slices} {incr k} {
    set x [expr {$k * $pitch + $col_sel}]
    pin SEL$k m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.4
}
pin VDD m2 [expr {$vdd_pin_x - 0.13}] 0 [expr {$vdd_pin_x + 0.13}] 0.4
pin VSS m1 0 0 $width $rail

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ccp_tapsel.gds
quit -noprompt
