# ==============================================================================
# ccp_comparator.tcl  Layout of the clocked skip comparator
# ==============================================================================
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccp_comparator.tcl
#
# Coordinates are in um, with the comparator axis on x = 0 and the cell's
# lower edge on y = 0. From the bottom:
#
#   VSS rail
#   bias mirror and input quad (NMOS, gates up): the mirror units B T T R T T B
#       left of the quad, the quad D A B B A D centred on the axis
#   preamp loads (PMOS, gates down): XM3 XM5 XMP XM6 XM4, XMP on the axis
#   VDD rail
#   StrongARM and its two buffer stages (PMOS, gates up)
#   the same (NMOS, gates down), XM10 on the axis
#   VSS rail
#
# with the SR latch and output driver beside the StrongARM on its right, and
# the bias string left of both tiers: one row of res_high_po units with a
# dummy at each end.
#
# The StrongARM and its buffers are drawn as their left half (the sa_a side)
# and that half mirrored to the right with every net exchanged for its
# partner, so sa_a and sa_b, sa_da and sa_db and the buffer nodes after them
# match in shape, layer and length. Only the cross-coupling tracks of the
# latch lie at two heights, and VSS shield tracks on both sides give them the
# same neighbours. The SR latch is drawn in place, so hold and hold_b stay
# short.
#
# Every transistor is one kit generator cell. Each row of devices has a
# source/drain channel on one side; the two rows of a tier share the gate
# channel between them, where a PMOS and an NMOS on one gate stand in one
# column and meet. A net has one met2 track in a channel (nets on the two
# sides of the axis share one); met1 drops from each terminal to its track,
# and sources on a supply drop straight into the rail. A net used in more
# than one channel has a met3 spine, and the ports are spines that reach the
# cell edge: TAP and VREF at the lower edge, CLK and CMP at the upper edge.
# VDD and VSS are the rails, along the whole cell.

source [file join [file dirname [info script]] common draw.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# bias string: res_high_po units of one size, w 0.35 as in the schematic
set res_units  34
set res_l      25.03
set res_pitch  0.83

# track pitch and clearance between a row of devices and its first track
set pitch      0.7
set clear      0.6
set rail_h     1.0

# diffusion gap between neighbouring devices, and in the input quad
set gap        0.6
set quad_gap   0.5

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# met2 track into a met3 spine
proc via2 {x y} {
    centred $x $y 0.28 0.28
    paint via2
    centred $x $y 0.38 0.38
    paint m2
    paint m3
}

proc bbox_of {layer} {
    select top cell
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# One subcell for each kind, size and gate side, from the PDK generator,
# without a guard ring: the NMOS sit in the substrate, tapped under the VSS
# rails, and the PMOS in one n-well, tapped under the VDD rail. A single
# finger carries a met1 pad on its gate contact. Two fingers share one
# gate contact bar, and get a pad in its middle here.
#
# geo(CELL) holds, in um from the cell origin: the gate area's centre x,
# its lower and upper edge, the offset of the outer source/drain stripe
# from the centre, and the outer edge of the gate pad.

array set geo {}

proc device {kind w l nf side} {
    global geo
    set cell ccp_comparator_${kind}_w[string map {. p} $w]_l[string map {. p} $l]_nf${nf}_$side
    if {[info exists geo($cell)]} {
        return $cell
    }
    set top    [expr {$side eq "top"}]
    set params [dict create w $w l $l m 1 nf $nf guard 0 \
                    topc $top botc [expr {1 - $top}] \
                    viagate [expr {$nf == 1 ? 100 : 0}] min_allc 0]
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw \
        [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]

    set area [string map {nfet_01v8 nmos pfet_01v8 pmos _lvt lvt} $kind]
    set contact [expr {[string match nfet* $kind] ? "ndc" : "pdc"}]
    lassign [bbox_of $area] x1 y1 x2 y2
    lassign [bbox_of $contact] c1 - c2 -
    lassign [bbox_of m1] - m1low - m1high
    set xc [expr {($x1 + $x2) / 2.0}]
    set sd [expr {$c2 - $xc - 0.085}]

    if {$nf == 1} {
        set pad [expr {$top ? $m1high : $m1low}]
    } else {
        # mcon and pad in the middle of the gate contact bar
        lassign [bbox_of pc] - p1 - p2
        set head [expr {($p1 + $p2) / 2.0}]
        # the heads of neighbouring fingers sit closer than the poly spacing
        set first [expr {$x1 + $l / 2.0}]
        set last  [expr {$x2 - $l / 2.0}]
        rect poly [expr {$first - 0.165}] [expr {$head - 0.165}] [expr {$last + 0.165}] [expr {$head + 0.165}]
        mcon $xc $head
        centred $xc $head 0.29 0.23
        paint m1
        set pad [expr {$top ? $head + 0.115 : $head - 0.115}]
    }
    set geo($cell) [list $xc $y1 $y2 $sd $pad]
    return $cell
}

# half width of a device's diffusion
proc half {cell} {
    global geo
    lassign $geo($cell) xc y1 y2 sd pad
    return [expr {$sd + 0.145}]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# row(NAME) = gate side, gate channel, source/drain channel, supply.
# A device is {name cell x row gate sdnets dummy}, sdnets from left
# to right (two for one finger, three for two).

array set row {
    bn {top    b_g bn_sd VSS}
    bp {bottom b_g bp_sd VDD}
    tp {top    t_g tp_sd VDD}
    tn {bottom t_g tn_sd VSS}
}

# channels from the bottom of the cell up, with the rails between them
set channels {bn_sd b_g bp_sd tp_sd t_g tn_sd}

set devices {}

proc add {name kind w l nf x rowname gate sdnets {dummy 0}} {
    global devices row
    set side [lindex $row($rowname) 0]
    set cell [device $kind $w $l $nf $side]
    lappend devices [list $name $cell $x $rowname $gate $sdnets $dummy]
}

# net partners across the axis
set partner {
    sa_a sa_b  sa_da sa_db  pre_tap pre_ref  decide_a decide_b
    set_n reset_n  TAP VREF
}
set partner [dict merge $partner [lreverse $partner]]

proc mirror_net {net} {
    global partner
    if {[dict exists $partner $net]} {
        return [dict get $partner $net]
    }
    return $net
}

# matched pairs: spines mirror images, tracks of one length
set matched {sa_a sa_b sa_da sa_db pre_tap pre_ref decide_a decide_b TAP VREF}

proc match_net {net} {
    global matched
    set i [lsearch $matched $net]
    if {$i < 0} {
        return $net
    }
    return [lindex $matched [expr {$i ^ 1}]]
}

# Left half in columns from the axis outward, each device mirrored to the
# right. A column lists its devices as {row offset name partner kind w l gate
# inner outer}, the offset from the column's centre toward the axis and the
# inner diffusion toward the axis. Returns the left edge of the last column.
proc half_columns {x0 columns} {
    global gap row
    set edge $x0
    foreach column $columns {
        set h 0
        foreach entry $column {
            lassign $entry rowname offset name other kind w l gate inner outer
            set cell [device $kind $w $l 1 [lindex $row($rowname) 0]]
            set h [expr {max($h, abs($offset) + [half $cell])}]
        }
        set xc [expr {$edge - $gap - $h}]
        foreach entry $column {
            lassign $entry rowname offset name other kind w l gate inner outer
            set x [expr {$xc + $offset}]
            add $name  $kind $w $l 1 $x $rowname $gate [list $outer $inner]
            add $other $kind $w $l 1 [expr {-$x}] $rowname [mirror_net $gate] \
                [list [mirror_net $inner] [mirror_net $outer]]
        }
        set edge [expr {$xc - $h}]
    }
    return $edge
}

# ------------------------------------------------------------------------------
# Lower tier: bias mirror, input quad, preamp loads
# ------------------------------------------------------------------------------

# Input pair as a common-centroid quad: XM1 and XM2 are split into two units
# each, in the order D A B B A D, so that the A (TAP) and B (VREF) centroids
# coincide and a linear gradient of threshold or current factor cancels. A
# dummy at each end, every terminal on VSS, gives every unit the same
# neighbours. On each side of the axis the A drain faces the B drain, so
# pre_tap and pre_ref have the same neighbours too; the sources face a dummy
# or each other.
set quad_kind nfet_01v8
set quad_cell [device $quad_kind 4 1.25 1 top]
set quad_pitch [expr {2 * [half $quad_cell] + $quad_gap}]
foreach {name k gate left right dummy} {
    XD1  -2.5 VSS  VSS     VSS     1
    XM1A -1.5 TAP  tail    pre_tap 0
    XM2A -0.5 VREF pre_ref tail    0
    XM2B  0.5 VREF tail    pre_ref 0
    XM1B  1.5 TAP  pre_tap tail    0
    XD2   2.5 VSS  VSS     VSS     1
} {
    add $name $quad_kind 4 1.25 1 [expr {$k * $quad_pitch}] bn $gate [list $left $right] $dummy
}

# Mirror units B T T R T T B, left of the quad: the diode, tail and bleed
# reference share one centroid. Sources on the left.
set mirror_cell [device nfet_01v8 1 2 1 top]
set mh [half $mirror_cell]
set x [expr {-2.5 * $quad_pitch - [half $quad_cell] - $gap - $mh}]
foreach {name drain} {XMB2 bias XMT4 tail XMT3 tail XMR pbias XMT2 tail XMT1 tail XMB1 bias} {
    add $name nfet_01v8 1 2 1 $x bn bias [list VSS $drain]
    set x [expr {$x - 2 * $mh - $gap}]
}

# Loads: the diode loads and bleed sources as pairs mirrored about the axis,
# the bleed reference between them
set xmp_cell [device pfet_01v8 1 4 1 bottom]
add XMP pfet_01v8 1 4 1 0 bp pbias {VDD pbias}
half_columns [expr {-[half $xmp_cell]}] {
    {{bp 0 XM5 XM6 pfet_01v8     1 4 pbias   VDD     pre_tap}}
    {{bp 0 XM3 XM4 pfet_01v8_lvt 2 8 pre_tap pre_tap VDD}}
}

# ------------------------------------------------------------------------------
# Upper tier: StrongARM latch, buffers, SR latch, output driver
# ------------------------------------------------------------------------------

# clocked tail on the axis, two fingers with the drain in the middle
add XM10 nfet_01v8 1 0.15 2 0 tn CLK {VSS sa_tail VSS}
set tail_cell [device nfet_01v8 1 0.15 2 bottom]

# Columns of a PMOS over an NMOS where both take one gate, so that the two
# meet across the gate channel; the input device under the two precharge
# devices of its side.
set half_edge [half_columns [expr {-[half $tail_cell]}] {
    {{tn  0     XM11 XM12 nfet_01v8_lvt 2    1    pre_tap  sa_tail sa_da}
     {tp  0.665 XM17 XM18 pfet_01v8     0.5  0.15 CLK      VDD     sa_a}
     {tp -0.665 XM19 XM20 pfet_01v8     0.5  0.15 CLK      VDD     sa_da}}
    {{tp  0     XM15 XM16 pfet_01v8     1    0.3  sa_b     sa_a    VDD}
     {tn  0     XM13 XM14 nfet_01v8     1    0.3  sa_b     sa_da   sa_a}}
    {{tp  0     XM21 XM23 pfet_01v8     0.5  0.15 sa_a     VDD     decide_a}
     {tn  0     XM22 XM24 nfet_01v8     0.42 0.15 sa_a     VSS     decide_a}}
    {{tp  0     XM25 XM27 pfet_01v8     0.5  0.15 decide_a VDD     set_n}
     {tn  0     XM26 XM28 nfet_01v8     0.42 0.15 decide_a VSS     set_n}}
}]

# SR latch and output driver beside the latch, right of the mirrored half,
# in columns of a PMOS over an NMOS on one gate: the driver's dummy, the NAND
# that drives hold, the NAND that drives hold_b, the driver. hold and hold_b
# stay within the block. Each column is {pmos nmos gate}, a device being
# {name w left right}.
set x [expr {-$half_edge + $gap}]
foreach column {
    {{XM42 1   dummy VDD}     {XM43 0.5  dummy     VSS}       hold}
    {{XM30 0.5 VDD   hold}    {XM32 0.5  hold      set_mid}   set_n}
    {{XM31 0.5 hold  VDD}     {XM33 0.5  set_mid   VSS}       hold_b}
    {{XM35 0.5 VDD   hold_b}  {XM37 0.5  VSS       reset_mid} hold}
    {{XM34 0.5 hold_b VDD}    {XM36 0.5  reset_mid hold_b}    reset_n}
    {{XM40 1   VDD   CMP}     {XM41 0.5  VSS       CMP}       hold_b}
} {
    lassign $column pmos nmos gate
    set h [half [device nfet_01v8 0.5 0.15 1 bottom]]
    set x [expr {$x + $h}]
    lassign $pmos name w left right
    add $name pfet_01v8 $w 0.15 1 $x tp $gate [list $left $right]
    lassign $nmos name w left right
    add $name nfet_01v8 $w 0.15 1 $x tn $gate [list $left $right]
    set x [expr {$x + $h + $gap}]
}

load ccp_comparator -silent

# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------
# taps: {net channel x device end}, end being gate or sd. Supply terminals
# go to the rail and dummies are joined apart.

set taps {}
set xmin 0
set xmax 0
foreach d $devices {
    lassign $d name cell x rowname gate sdnets dummy
    lassign $row($rowname) side gchan sdchan supply
    lassign $geo($cell) xc y1 y2 sd pad
    set h [half $cell]
    set xmin [expr {min($xmin, $x - $h)}]
    set xmax [expr {max($xmax, $x + $h)}]
    if {$dummy} {
        continue
    }
    lappend taps [list $gate $gchan $x $name gate]
    set n [expr {[llength $sdnets] - 1}]
    set i 0
    foreach net $sdnets {
        set xs [expr {$x - $sd + 2.0 * $sd * $i / $n}]
        if {$net ne $supply} {
            lappend taps [list $net $sdchan $xs $name sd]
        }
        incr i
    }
}

# the bias string: units left of the mirror row, dummies at both ends
set res_x0 [expr {$xmin - 3.0 - ($res_units + 1) * $res_pitch}]
proc res_x {i} {
    global res_x0 res_pitch
    return [expr {$res_x0 + $i * $res_pitch}]
}
lappend taps [list bias bn_sd [res_x $res_units] res bottom]

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
# A spine for each net in more than one channel, and for each port. Its x is
# the nearest free place to the median of its terminals, a partner net's
# spine the mirror image of its own.

set ports {TAP bottom VREF bottom CLK top CMP top}

array set chans {}
array set tapx {}
foreach t $taps {
    lassign $t net chan x
    if {![info exists chans($net)] || [lsearch $chans($net) $chan] < 0} {
        lappend chans($net) $chan
    }
    lappend tapx($net) $x
}

proc span {net} {
    global chans channels ports
    set idx [lmap c $chans($net) {lsearch $channels $c}]
    set lo [tcl::mathfunc::min {*}$idx]
    set hi [tcl::mathfunc::max {*}$idx]
    if {[dict exists $ports $net]} {
        if {[dict get $ports $net] eq "bottom"} {
            set lo -1
        } else {
            set hi [llength $channels]
        }
    }
    return [list $lo $hi]
}

set spine [dict create]

# the VSS spines of the shield tracks (below), just outside the mirrored half
set shield_x [expr {-$half_edge + $gap / 2.0}]
set shield_span [list [lsearch $channels t_g] [llength $channels]]
set reserved [list [list -$shield_x {*}$shield_span] [list $shield_x {*}$shield_span]]

proc free {x lo hi} {
    global spine reserved
    foreach r $reserved {
        lassign $r at a b
        if {$b >= $lo && $a <= $hi && abs($at - $x) < 1.0} {
            return 0
        }
    }
    dict for {net at} $spine {
        lassign [span $net] a b
        if {$b >= $lo && $a <= $hi && abs($at - $x) < 1.0} {
            return 0
        }
    }
    return 1
}

proc median {values} {
    set v [lsort -real $values]
    return [lindex $v [expr {[llength $v] / 2}]]
}

# nets in the order in which their spines are placed, the matched ones first
# and each with its partner
set spine_nets {CLK TAP pre_tap sa_a sa_da decide_a}
foreach net [lsort [array names chans]] {
    if {([llength $chans($net)] > 1 || [dict exists $ports $net]) &&
        [match_net $net] ni $spine_nets && $net ni $spine_nets} {
        lappend spine_nets $net
    }
}
foreach net $spine_nets {
    set other [match_net $net]
    lassign [span $net] lo hi
    # an a side net and its spine left of the axis
    set x0 [median $tapx($net)]
    if {$other ne $net} {
        set x0 [expr {-abs($x0)}]
    }
    if {$net eq "CLK"} {
        set x0 0.0
    }
    # the inputs come down between the dummies and the A units, off the gates
    if {$net eq "TAP"} {
        set x0 [expr {-2.0 * $quad_pitch}]
    }
    set found 0
    for {set k 0} {$k < 400 && !$found} {incr k} {
        foreach sign {1 -1} {
            set x [expr {round(($x0 + $sign * $k * 0.05) / 0.05) * 0.05}]
            if {![free $x $lo $hi]} {
                continue
            }
            if {$other ne $net} {
                if {abs(2 * $x) < 1.0 || ![free [expr {-$x}] $lo $hi]} {
                    continue
                }
            }
            set found 1
            break
        }
    }
    if {!$found} {
        error "no place for the spine of $net"
    }
    dict set spine $net $x
    if {$other ne $net} {
        dict set spine $other [expr {-$x}]
    }
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# In each channel a net's track runs from its first terminal or spine to its
# last. Nets are packed into slots, first fit, longest first, a net and its
# partner one after the other, so that mirror images share a slot.

array set extent {}
foreach t $taps {
    lassign $t net chan x
    set key $chan,$net
    if {![info exists extent($key)]} {
        set extent($key) [list $x $x]
    }
    lassign $extent($key) a b
    set extent($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
foreach key [array names extent] {
    lassign [split $key ,] chan net
    if {[dict exists $spine $net]} {
        set x [dict get $spine $net]
        lassign $extent($key) a b
        set extent($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}

# A net and its partner get tracks of one length in each channel, each
# reaching as far as the other's mirror image, so that pre_tap and pre_ref,
# whose quad drains lie apart and together, load the preamp alike.
foreach key [array names extent] {
    lassign [split $key ,] chan net
    set other [match_net $net]
    if {$other ne $net && [info exists extent($chan,$other)]} {
        lassign $extent($key) a b
        lassign $extent($chan,$other) c d
        set sym($key) [list [expr {min($a, -$d)}] [expr {max($b, -$c)}]]
    }
}
foreach key [array names sym] {
    set extent($key) $sym($key)
}

# Where the cross-coupled pair crosses the axis its two tracks lie at two
# heights. They get the last slots of the shared gate channel, with a VSS shield
# track on either side, so that each has the same neighbours: otherwise the
# clock track beside one of them alone kicks the latch off balance at every
# rising edge (about 2 mV at TAP).
set shielded {t_g {sa_a sa_b}}

array set slot {}
array set slots {}
foreach chan $channels {
    set fixed {}
    if {[dict exists $shielded $chan]} {
        set fixed [dict get $shielded $chan]
    }
    set nets {}
    foreach key [array names extent $chan,*] {
        set net [lindex [split $key ,] 1]
        if {$net in $fixed} {
            continue
        }
        lassign $extent($key) a b
        set other [match_net $net]
        set length [expr {$b - $a}]
        if {[info exists extent($chan,$other)]} {
            lassign $extent($chan,$other) c d
            set length [expr {max($length, $d - $c)}]
        }
        # a pair sorts together, its a side first
        set first [lindex [lsort [list $net $other]] 0]
        lappend nets [list $net [format %08.3f $length] $first]
    }
    set nets [lsort -index 2 $nets]
    set nets [lsort -decreasing -index 1 $nets]
    set used {}
    foreach entry $nets {
        set net [lindex $entry 0]
        lassign $extent($chan,$net) a b
        set s 0
        while {1} {
            set ok 1
            foreach u $used {
                lassign $u us ua ub
                if {$us == $s && $a < $ub + 1.0 && $b > $ua - 1.0} {
                    set ok 0
                    break
                }
            }
            if {$ok} {
                break
            }
            incr s
        }
        lappend used [list $s $a $b]
        set slot($chan,$net) $s
    }
    set slots($chan) [expr {[llength $used] ? [tcl::mathfunc::max {*}[lmap u $used {lindex $u 0}]] + 1 : 0}]
    if {[llength $fixed]} {
        set n $slots($chan)
        foreach net [list shield_near {*}$fixed shield_far] {
            set slot($chan,$net) $n
            incr n
        }
        set slots($chan) $n
    }
}

# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------
# Going up. Slot 0 of a source/drain channel lies next to its row, and slot 0
# of a shared gate channel next to the lower of its two rows.

# extremes of a row above and below its source/drain edge: rise is the
# farthest gate pad from that edge
proc rise {rowname} {
    global devices geo row
    set side [lindex $row($rowname) 0]
    set r 0
    foreach d $devices {
        lassign $d name cell x rn
        if {$rn ne $rowname} {
            continue
        }
        lassign $geo($cell) xc y1 y2 sd pad
        set r [expr {max($r, $side eq "top" ? $pad - $y1 : $y2 - $pad)}]
    }
    return $r
}

array set track {}
# tracks of a channel from y upward, slot 0 lowest (up) or highest (down)
proc lay {chan y order} {
    global slots track pitch slot
    set n $slots($chan)
    foreach key [array names slot $chan,*] {
        set s $slot($key)
        set k [expr {$order eq "up" ? $s : $n - 1 - $s}]
        set track($key) [expr {$y + $k * $pitch}]
    }
    return [expr {$y + max($n - 1, 0) * $pitch}]
}

array set edge {}
set y $rail_h
set vss_low $y
set y [lay bn_sd [expr {$y + $clear}] down]
set edge(bn) [expr {$y + $clear}]
set y [expr {$edge(bn) + [rise bn] + $clear}]
set y [lay b_g $y up]
set well_low [expr {$y + 0.3}]
set edge(bp) [expr {$y + $clear + [rise bp]}]
set y [lay bp_sd [expr {$edge(bp) + $clear}] up]
set vdd_low [expr {$y + $clear}]
set vdd_high [expr {$vdd_low + $rail_h}]
set y [lay tp_sd [expr {$vdd_high + $clear}] down]
set edge(tp) [expr {$y + $clear}]
set y [expr {$edge(tp) + [rise tp] + $clear}]
set well_high [expr {$y - 0.3}]
set y [lay t_g $y up]
set edge(tn) [expr {$y + $clear + [rise tn]}]
set y [lay tn_sd [expr {$edge(tn) + $clear}] up]
set vss_high [expr {$y + $clear}]
set top [expr {$vss_high + $rail_h}]

# the string must fit between the VSS rails
set res_half [expr {$res_l / 2.0 + 2.05}]
set res_y [expr {$vss_low + 0.35 + $res_half}]
if {$res_y + $res_half > $vss_high - 0.4} {
    error "the bias string reaches [expr {$res_y + $res_half}], over the upper VSS rail at $vss_high"
}

# ------------------------------------------------------------------------------
# Devices and drops
# ------------------------------------------------------------------------------

load ccp_comparator -silent

# Drops into a gate channel come from both of its rows; two of different
# nets must not overlap
set drops {}

proc drop {net chan x y} {
    global track drops
    set yt $track($chan,$net)
    foreach d $drops {
        lassign $d n c x0 a b
        if {$c eq $chan && $n ne $net && abs($x0 - $x) < 0.4 &&
            min($y, $yt) < $b + 0.3 && max($y, $yt) > $a - 0.3} {
            error "drops of $n and $net meet at x = $x in $chan"
        }
    }
    lappend drops [list $net $chan $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
    vwire m1 $x $y $yt
    track_via1 $x $yt
}

foreach d $devices {
    lassign $d name cell x rowname gate sdnets dummy
    lassign $row($rowname) side gchan sdchan supply
    lassign $geo($cell) xc y1 y2 sd pad
    # origin so that the gate area is centred on x with its source/drain edge on the row edge
    set ox [expr {$x - $xc}]
    if {$side eq "top"} {
        set oy [expr {$edge($rowname) - $y1}]
        set in 0.1
    } else {
        set oy [expr {$edge($rowname) - $y2}]
        set in -0.1
    }
    box [um $ox] [um $oy] [um $ox] [um $oy]
    getcell $cell child 0 0
    select clear
    load ccp_comparator -silent

    set ysd  [expr {$edge($rowname) + $in}]
    set ypad [expr {$oy + $pad - $in}]
    set rail [expr {$supply eq "VSS" ? ($rowname eq "bn" ? $vss_low : $vss_high) : \
                        ($rowname eq "bp" ? $vdd_low : $vdd_high)}]
    set n [expr {[llength $sdnets] - 1}]
    set i 0
    foreach net $sdnets {
        set xs [expr {$x - $sd + 2.0 * $sd * $i / $n}]
        if {$net eq $supply} {
            vwire m1 $xs $ysd [expr {$rail + ($rail > $ysd ? 0.1 : -0.1)}]
        } else {
            drop $net $sdchan $xs $ysd
        }
        incr i
    }
    if {$dummy} {
        # gate pad to the outer diffusion stripe: every terminal on VSS
        set outer [expr {$x < 0 ? $x - $sd : $x + $sd}]
        set inner [expr {$x < 0 ? $x - $sd + 0.115 + 0.3 : $x + $sd - 0.115 - 0.3}]
        rect m1 [expr {$outer + ($x < 0 ? -0.115 : 0.115)}] [expr {$edge($rowname) + $y2 - $y1 - 0.1}] \
            $inner [expr {$ypad + $in}]
    } else {
        drop $gate $gchan $x $ypad
    }
}

# bias from the last unit of the string
set res_bottom [expr {$res_y - $res_half}]
set res_top [expr {$res_y + $res_half}]
drop bias bn_sd [res_x $res_units] [expr {$res_bottom + 1.0}]

# tracks, with their spines
foreach key [array names track] {
    lassign [split $key ,] chan net
    if {[string match shield* $net]} {
        continue
    }
    if {[dict exists $spine $net]} {
        via2 [dict get $spine $net] $track($key)
    }
    lassign $extent($key) a b
    hwire m2 $a $b $track($key) 0.3
}

# spines, ports out to the cell edge
dict for {net x} $spine {
    set ys {}
    foreach key [array names track *,$net] {
        lappend ys $track($key)
    }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.19}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
    if {[dict exists $ports $net]} {
        if {[dict get $ports $net] eq "bottom"} {
            set lo 0
        } else {
            set hi $top
        }
    }
    vwire m3 $x $lo $hi 0.38
}

# shield tracks across the mirrored half, on VSS spines at both ends up to
# the upper rail
set ys {}
foreach key [array names track *,shield*] {
    hwire m2 -$shield_x $shield_x $track($key) 0.3
    foreach x [list -$shield_x $shield_x] {
        via2 $x $track($key)
    }
    lappend ys $track($key)
}
set y_rail [expr {($vss_high + $top) / 2.0}]
foreach x [list -$shield_x $shield_x] {
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {$y_rail + 0.19}] 0.38
    via1 $x $y_rail
    via2 $x $y_rail
}

# ------------------------------------------------------------------------------
# Bias string
# ------------------------------------------------------------------------------
# res_high_po units of one size in one row, in series from VDD at the foot of
# unit 1 to bias at the foot of the last, joined alternately at their heads
# and feet. Unit 0 and the unit after the last are dummies with both ends on
# VSS, so that every unit of the string has the same neighbours.

set res_cell ccp_comparator_res_high_po_l[string map {. p} $res_l]
load $res_cell -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
         [dict create l $res_l nx [expr {$res_units + 2}] guard 0]]
load ccp_comparator -silent
set res_xc [expr {([res_x 0] + [res_x [expr {$res_units + 1}]]) / 2.0}]
box [um $res_xc] [um $res_y] [um $res_xc] [um $res_y]
getcell $res_cell child 0 0
select clear
load ccp_comparator -silent

# heads and feet joined on met1, over the outer 0.5 um of each contact
for {set i 1} {$i < $res_units} {incr i} {
    set y [expr {$i % 2 ? $res_top - 0.5 : $res_bottom}]
    rect m1 [expr {[res_x $i] - 0.125}] $y [expr {[res_x [expr {$i + 1}]] + 0.125}] [expr {$y + 0.5}]
}

# dummies on both VSS rails
foreach i [list 0 [expr {$res_units + 1}]] {
    vwire m1 [res_x $i] [expr {$vss_low - 0.1}] [expr {$res_bottom + 1.0}] 0.25
    vwire m1 [res_x $i] [expr {$res_top - 1.0}] [expr {$vss_high + 0.1}] 0.25
}

# VDD down to the foot of unit 1 on met2
set x1 [res_x 1]
track_via1 $x1 [expr {$res_bottom + 1.0}]
track_via1 $x1 [expr {($vdd_low + $vdd_high) / 2.0}]
vwire m2 $x1 [expr {$res_bottom + 1.0}] [expr {($vdd_low + $vdd_high) / 2.0}] 0.3

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------

set left  [expr {[res_x 0] - 2.5}]
set right [expr {$xmax + 2.5}]
set tx1   [expr {$xmin - 1.0}]
set tx2   [expr {$xmax + 1.0}]

rect nwell [expr {$tx1 - 0.5}] $well_low [expr {$tx2 + 0.5}] $well_high

rect m1 $left 0 $right $vss_low
rect m1 $left $vss_high $right $top
rect m1 $left $vdd_low $right $vdd_high
tap p $tx1 $tx2 [expr {$vss_low / 2.0}]
tap p $tx1 $tx2 [expr {($vss_high + $top) / 2.0}]
tap n $tx1 $tx2 [expr {($vdd_low + $vdd_high) / 2.0}]

# the two VSS rails joined on met2 at both ends of the cell
foreach x [list [expr {$left + 0.5}] [expr {$right - 0.5}]] {
    vwire m2 $x 0.2 [expr {$top - 0.2}] 0.6
    foreach y [list [expr {$vss_low / 2.0}] [expr {($vss_high + $top) / 2.0}]] {
        via1 $x $y
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

dict for {net at} $ports {
    set x [dict get $spine $net]
    if {$at eq "bottom"} {
        pin $net m3 [expr {$x - 0.19}] 0 [expr {$x + 0.19}] 0.6
    } else {
        pin $net m3 [expr {$x - 0.19}] [expr {$top - 0.6}] [expr {$x + 0.19}] $top
    }
}
pin VDD m1 $left $vdd_low $right $vdd_high
pin VSS m1 $left 0 $right $vss_low
pin VSS m1 $left $vss_high $right $top

puts "ccp_comparator: [format %.2f [expr {$right - $left}]] x [format %.2f $top] um"

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ccp_comparator.gds
quit -noprompt
