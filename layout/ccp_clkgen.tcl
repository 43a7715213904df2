# ==============================================================================
# ccp_clkgen.tcl  Layout of the clock gate and non-overlap latch
# ==============================================================================
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccp_clkgen.tcl
#
# Coordinates are in um. The latch is mirrored about x = 0, with the gate that
# drives P1 on the left. The front end sits below it, in its own pair of rows.

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common draw.tcl]

# Gate reached from metal 2: li from the gate line to a pad beside it
proc gatetap {xgate xpad y} {
    hwire li $xgate $xpad $y 0.17
    mcon $xpad $y
    via1 $xpad $y
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# One subcell for each size and gate side, from the PDK generator. Gate
# contacts carry li only, so metal 1 may cross them.

array set gate {}

proc device {kind width side} {
    global gate
    set cell ccp_clkgen_${kind}_w[string map {. p} $width]_$side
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

# Place a device with its gate centred on x and one diffusion edge on y
proc place {kind width side x y edge} {
    global gate
    set cell [device $kind $width $side]
    load ccp_clkgen -silent
    lassign $gate($cell) x1 y1 x2 y2
    set reference [expr {$edge eq "top" ? $y2 : $y1}]
    set origin [expr {$y - $reference * 0.005}]
    box [um $x] [um $origin] [um $x] [um $origin]
    getcell $cell child 0 0
    select clear
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

set edge     4.5
set strap    0.4
set riser    3.8

# front end columns: gated inverter, hold, transmission gate, enable, clock
set x5 -2.75
set x4 -1.45
set x3 -0.15
set x2  1.45
set x1  2.75

set front_n  2.9
set track_a  3.175
set track_b  3.695
set track_c  4.215
set track_d  4.735
set front_p  5.225

set ring_low  10.0
set ring_high 10.6
set vdd_low   9.85
set vdd_high  10.75

# latch columns, outer and inner, left of the axis
set outer  -1.95
set inner  -0.65
set latch_p 11.2
set latch_n 25.3
set cross_1 24.1
set cross_2 24.62
set collect 26.3

set top     28.25

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

load ccp_clkgen -silent

# front end NMOS, gates on top
place nfet 1   top $x5 $front_n top
place nfet 1   top $x4 $front_n top
place nfet 2   top $x3 $front_n top
place nfet 0.5 top $x2 $front_n top
place nfet 1   top $x1 $front_n top

# front end PMOS, gates below
place pfet 2 bottom $x5 $front_p bottom
place pfet 4 bottom $x3 $front_p bottom
place pfet 1 bottom $x2 $front_p bottom
place pfet 2 bottom $x1 $front_p bottom

# latch, PMOS gates on top and NMOS gates below
foreach side {-1 1} {
    foreach column [list $outer $inner] {
        set x [expr {$side * $column}]
        place pfet 12 top    $x $latch_p bottom
        place nfet 2  bottom $x $latch_n bottom
    }
}

load ccp_clkgen -silent

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------

rect nwell -3.5 [expr {$front_p - 0.5}] 3.5 [expr {$latch_p + 12.5}]

box [um -3.2] [um $ring_low] [um 3.2] [um $ring_high]
sky130::nwell_draw
foreach y [list $ring_low $ring_high] {
    box [um -3.0] [um [expr {$y - 0.085}]] [um 3.0] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

foreach y [list 0.25 [expr {$top - 0.25}]] {
    box [um -4.2] [um [expr {$y - 0.085}]] [um 4.2] [um [expr {$y + 0.085}]]
    sky130::subconn_draw
    box [um -4.0] [um [expr {$y - 0.085}]] [um 4.0] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------

rect m1 -$edge 0 $edge 0.5
rect m1 -$edge [expr {$top - 0.5}] $edge $top
rect m1 -$edge 0 [expr {-$edge + $strap}] $top
rect m1 [expr {$edge - $strap}] 0 $edge $top
rect m1 -$riser $vdd_low $riser $vdd_high

# front end sources
foreach {x width} [list $x5 1 $x4 1 $x2 0.5 $x1 1] {
    vwire m1 [expr {$x + 0.22}] 0.4 [expr {$front_n - $width + 0.1}]
}
foreach {x width} [list $x5 2 $x2 1 $x1 2] {
    vwire m1 [expr {$x + 0.22}] [expr {$front_p + $width - 0.1}] [expr {$vdd_low + 0.05}]
}

# latch sources
foreach side {-1 1} {
    foreach x [list [expr {$side * ($outer - 0.22)}] [expr {$side * ($inner - 0.22)}]] {
        vwire m1 $x [expr {$latch_n + 1.9}] [expr {$top - 0.45}]
    }
    vwire m1 [expr {$side * ($outer - 0.22)}] [expr {$vdd_high - 0.05}] [expr {$latch_p + 0.1}]
}

# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

set gate_n_low  [expr {$front_n + 0.19}]
set gate_p_high [expr {$front_p - 0.235}]

# gate lines joining NMOS and PMOS
foreach x [list $x5 $x2 $x1] {
    vwire li $x $gate_n_low $gate_p_high 0.17
}
vwire li $x4 $gate_n_low [expr {$track_c + 0.085}] 0.17
vwire li $x3 $gate_n_low [expr {$track_a + 0.085}] 0.17
vwire li $x3 [expr {$track_c - 0.085}] $gate_p_high 0.17

# drains and transmission gate source, NMOS to PMOS
foreach x [list $x5 $x3 $x2 $x1] {
    vwire m1 [expr {$x - 0.22}] [expr {$front_n - 0.1}] [expr {$front_p + 0.1}]
}
vwire m1 [expr {$x3 + 0.22}] [expr {$front_n - 0.1}] [expr {$front_p + 0.1}]
vwire m1 [expr {$x4 - 0.22}] [expr {$front_n - 0.1}] [expr {$track_d + 0.13}]

# GB
via1  [expr {$x5 - 0.22}] $track_a
hwire m2 -$riser [expr {$x5 - 0.22}] $track_a
vwire m2 -$riser $track_a $cross_1 0.26

# PUMP_EN
gatetap $x3 [expr {$x3 + 0.75}] $track_a
gatetap $x2 [expr {$x2 + 0.45}] $track_a
hwire m2 [expr {$x3 + 0.75}] [expr {$x2 + 0.45}] $track_a

# CLKB
via1  [expr {$x3 + 0.22}] $track_b
via1  [expr {$x1 - 0.22}] $track_b
hwire m2 [expr {$x3 + 0.22}] [expr {$x1 - 0.22}] $track_b

# ENB
gatetap $x4 [expr {$x4 + 0.45}] $track_c
gatetap $x3 [expr {$x3 + 0.75}] $track_c
via1  [expr {$x2 - 0.22}] $track_c
hwire m2 [expr {$x4 + 0.45}] [expr {$x2 - 0.22}] $track_c

# G
gatetap $x5 [expr {$x5 + 0.45}] $track_d
via1  [expr {$x4 - 0.22}] $track_d
via1  [expr {$x3 - 0.22}] $track_d
hwire m2 [expr {$x5 + 0.45}] $riser $track_d
vwire m2 $riser $track_d $cross_1 0.26

# CLK
hwire li $x1 [expr {$x1 + 0.45}] $track_c 0.17
mcon  [expr {$x1 + 0.45}] $track_c
rect  m1 [expr {$x1 + 0.27}] [expr {$track_c - 0.25}] [expr {$x1 + 0.63}] [expr {$track_c + 0.25}]

# ------------------------------------------------------------------------------
# Non-overlap latch
# ------------------------------------------------------------------------------
# Each half is drawn once and mirrored, so the P1 and P2 gates and their
# cross-coupling wires match in shape, layer and length.

set gate_p_low  [expr {$latch_p + 12.235}]
set gate_n_high [expr {$latch_n - 0.19}]

foreach mirror {1 -1} cross [list $cross_1 $cross_2] {
    set outer_x [expr {$mirror * $outer}]
    set inner_x [expr {$mirror * $inner}]
    set output  [expr {$mirror * ($inner + 0.22)}]

    # gate lines joining PMOS and NMOS
    foreach x [list $outer_x $inner_x] {
        vwire li $x $gate_p_low $gate_n_high 0.17
    }

    # series node between the PMOS pair
    foreach y {14.0 20.0} {
        rect m1 [expr {$mirror * -1.845}] $y [expr {$mirror * -0.755}] [expr {$y + 0.5}]
    }

    # output, PMOS drain to both NMOS drains
    vwire m1 $output [expr {$latch_p + 11.9}] [expr {$latch_n + 0.1}]
    via1  $output $collect
    via1  [expr {$mirror * ($outer + 0.22)}] $collect
    hwire m2 $output [expr {$mirror * ($outer + 0.22)}] $collect

    # output across the axis to the inner gate of the other half
    via1  $output $cross
    gatetap [expr {-$inner_x}] [expr {-$mirror * ($inner - 0.35)}] $cross
    hwire m2 $output [expr {-$mirror * ($inner - 0.35)}] $cross

    # GB or G from the front end to the outer gate
    gatetap $outer_x [expr {$mirror * ($outer - 0.35)}] $cross_1
    hwire m2 [expr {-$mirror * $riser}] [expr {$mirror * ($outer - 0.35)}] $cross_1
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin CLK     m1 [expr {$x1 + 0.3}] [expr {$track_c - 0.2}] [expr {$x1 + 0.6}] [expr {$track_c + 0.2}]
pin PUMP_EN m2 [expr {$x3 + 1.0}] [expr {$track_a - 0.1}] [expr {$x3 + 1.3}] [expr {$track_a + 0.1}]
pin P1      m1 -0.545 [expr {$cross_2 + 0.3}] -0.315 [expr {$cross_2 + 0.5}]
pin P2      m1  0.315 [expr {$cross_2 + 0.3}]  0.545 [expr {$cross_2 + 0.5}]
pin VDD     m1 -1.0 $vdd_low 1.0 $vdd_high
pin VSS     m1 -1.0 0 1.0 0.5

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ccp_clkgen.gds
quit -noprompt
