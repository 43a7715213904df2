# ==============================================================================
# ccp_clkbuf.tcl  Layout of the bottom-plate driver
# ==============================================================================
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccp_clkbuf.tcl
#
# Coordinates are in um. The three stages run left to right from IN to OUT,
# NMOS on the VSS rail below and PMOS on the VDD rail above. Gates are joined
# and drains collected in the channel between the two rows.

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common draw.tcl]

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# One subcell for each model and size, from the PDK generator, with every gate
# contact on the channel side. Gate contacts carry li only, so metal 1 may
# cross them.
#
# The generator staggers the gate contacts of a short multi-finger device
# because their poly heads sit closer than the poly spacing. They are kept in
# one row instead and painted over with a poly and li bar that joins them.

array set gate {}

proc device {kind flavour width fingers side} {
    global gate
    set model [join [concat $kind 01v8 $flavour] _]
    set name  [join [concat $kind $flavour] _]
    set cell  ccp_clkbuf_${name}_w[string map {. p} $width]_nf${fingers}
    if {[info exists gate($cell)]} {
        return $cell
    }
    set top    [expr {$side eq "top"}]
    set params [dict create w $width l 0.15 m 1 nf $fingers guard 0 \
                    topc $top botc [expr {1 - $top}] viagate 0 min_allc 0]
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${model}_draw \
        [dict merge [sky130::sky130_fd_pr__${model}_defaults] $params]
    select top cell
    select area [string map {nfet nmos pfet pmos} $kind]$flavour
    set gate($cell) [select bbox]
    select clear

    if {$fingers > 1} {
        lassign $gate($cell) x1 y1 x2 y2
        set reach [expr {$kind eq "nfet" ? 0.275 : 0.32}]
        set head  [expr {$top ? $y2 * 0.005 + $reach : $y1 * 0.005 - $reach}]
        set first [expr {$x1 * 0.005 + 0.075}]
        set last  [expr {$x2 * 0.005 - 0.075}]
        rect poly [expr {$first - 0.165}] [expr {$head - 0.165}] [expr {$last + 0.165}] [expr {$head + 0.165}]
        rect li   [expr {$first - 0.165}] [expr {$head - 0.085}] [expr {$last + 0.165}] [expr {$head + 0.085}]
    }
    return $cell
}

# Place a device with its first gate centred on x and one diffusion edge on y
proc place {kind flavour width fingers side x y edge} {
    global gate
    set cell [device $kind $flavour $width $fingers $side]
    load ccp_clkbuf -silent
    lassign $gate($cell) x1 y1 x2 y2
    set reference [expr {$edge eq "top" ? $y2 : $y1}]
    set left   [expr {$x - $x1 * 0.005 - 0.075}]
    set bottom [expr {$y - $reference * 0.005}]
    box [um $left] [um $bottom] [um $left] [um $bottom]
    getcell $cell child 0 0
    select clear
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

set width    9.0
set top      16.0
set rail     0.8

set row_n    4.4
set channel  5.6
set row_p    6.8

# first gate of each stage and the li riser that joins its gates
set input_gate  1.6
set middle_gate 3.6
set output_gate 6.075
set riser_offset 1.2

# source and drain offsets from a gate centre, single and multi-finger
set single 0.22
set multi  0.2375
set pitch  0.475

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

load ccp_clkbuf -silent

# NMOS, gate contacts on top
place nfet {} 0.64 1 top $input_gate                    $row_n top
place nfet {} 1.5  1 top $middle_gate                   $row_n top
place nfet {} 3.2  2 top [expr {$output_gate + $pitch}] $row_n top

# PMOS, gate contacts below
place pfet {}  0.8 1 bottom $input_gate  $row_p bottom
place pfet {}  3.4 2 bottom $middle_gate $row_p bottom
place pfet hvt 8   4 bottom $output_gate $row_p bottom

load ccp_clkbuf -silent

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------

rect nwell 0 $channel $width [expr {$top + 0.3}]
tap p 0.3 [expr {$width - 0.3}] [expr {$rail / 2.0}]
tap n 0.3 [expr {$width - 0.3}] [expr {$top - $rail / 2.0}]

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------

rect m1 0 0 $width $rail
rect m1 0 [expr {$top - $rail}] $width $top

# NMOS sources down to VSS
foreach {x height} [list [expr {$input_gate + $single}]  0.64 \
                         [expr {$middle_gate + $single}] 1.5 \
                         [expr {$output_gate + 3 * $multi}] 3.2] {
    vwire m1 $x [expr {$rail - 0.1}] [expr {$row_n - $height + 0.1}]
}

# PMOS sources up to VDD
foreach {x height} [list [expr {$input_gate + $single}]  0.8 \
                         [expr {$middle_gate + $multi}]  3.4 \
                         [expr {$output_gate + $multi}]  8 \
                         [expr {$output_gate + 5 * $multi}] 8] {
    vwire m1 $x [expr {$row_p + $height - 0.1}] [expr {$top - $rail + 0.1}]
}

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------
# An li riser left of each stage joins its NMOS and PMOS gate contacts.

set gate_n_low  [expr {$row_n + 0.19}]
set gate_n      [expr {$row_n + 0.275}]
set gate_p      [expr {$row_p - 0.32}]
set gate_p_high [expr {$row_p - 0.235}]

foreach {first_n first_p} [list $input_gate  $input_gate \
                                $middle_gate $middle_gate \
                                [expr {$output_gate + $pitch}] $output_gate] {
    set riser [expr {$first_p - $riser_offset}]
    hwire li $riser $first_n $gate_n 0.17
    hwire li $riser $first_p $gate_p 0.17
    vwire li $riser $gate_n_low $gate_p_high 0.17
    mcon $riser $channel
}

# ------------------------------------------------------------------------------
# Drains
# ------------------------------------------------------------------------------
# Every drain runs into the channel and meets its stage's collector there.

# S1
vwire m1 [expr {$input_gate - $single}] [expr {$row_n - 0.1}] [expr {$row_p + 0.1}]
hwire m1 [expr {$input_gate - $single}] [expr {$middle_gate - $riser_offset}] $channel

# S2
vwire m1 [expr {$middle_gate - $single}] [expr {$row_n - 0.1}] $channel
foreach x [list [expr {$middle_gate - $multi}] [expr {$middle_gate + 3 * $multi}]] {
    vwire m1 $x $channel [expr {$row_p + 0.1}]
}
hwire m1 [expr {$middle_gate - $multi}] [expr {$output_gate - $riser_offset}] $channel

# OUT, wide for the plate current
foreach x [list [expr {$output_gate + $multi}] [expr {$output_gate + 5 * $multi}]] {
    vwire m1 $x [expr {$row_n - 0.1}] $channel
}
foreach x [list [expr {$output_gate - $multi}] [expr {$output_gate + 3 * $multi}] \
                [expr {$output_gate + 7 * $multi}]] {
    vwire m1 $x $channel [expr {$row_p + 0.1}]
}
rect m1 [expr {$output_gate - $multi - 0.115}] [expr {$channel - 0.5}] $width [expr {$channel + 0.5}]

# IN
rect m1 0 [expr {$channel - 0.2}] [expr {$input_gate - $riser_offset}] [expr {$channel + 0.2}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin IN  m1 0 [expr {$channel - 0.2}] 0.3 [expr {$channel + 0.2}]
pin OUT m1 [expr {$width - 0.6}] [expr {$channel - 0.5}] $width [expr {$channel + 0.5}]
pin VDD m1 0 [expr {$top - $rail}] $width $top
pin VSS m1 0 0 $width $rail

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ccp_clkbuf.gds
quit -noprompt
