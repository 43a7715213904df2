# ==============================================================================
# ccp_stage.tcl  Layout of one cross-coupled doubler stage with its well rails
# ==============================================================================
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccp_stage.tcl
#
# Coordinates are in um, with the stage axis on x = 0 and the top of the deep
# n-well at y = -12.
#
#   top     the twelve flying-capacitor units in a common-centroid 4 x 3
#           array, columns A B B A. Bottom plates (met3) reach the CKA and CKB
#           buses (met2) in the channels between rows, every unit by the same
#           tab; top plates (met4) reach one met5 strap a column.
#   middle  the four gate-drive pair capacitors in one row over the switches,
#           mirrored about the switch axis: GA and HA on the left, HB and GB
#           on the right, the H units inside. A units tab down to a CKA bus
#           below the row, B units up to a CKB bus above it. Top plates drop
#           on met5 and run on met4 into their spines, and FA and FB come down
#           the same way between the units.
#   bottom  left: the 1.8 V replica clock logic on VDD and VSS
#           middle: the four 0.5 pF replica capacitors, two by two
#           right: the deep n-well, on the switch axis x = 41.6. Its upper
#           part is the n-well nw with every 5 V PMOS, its lower part the
#           isolated p-well pw with every other 5 V NMOS. A side left of the
#           switch axis, B side mirrored to the right: in each row the main
#           switches, the gate-drive pair devices outside them and the replica
#           devices inside.
#           below the replica capacitors: the start-up clamp in the substrate
#
# Every transistor is one kit generator cell with its own guard ring. Each
# row of devices has a gate channel on one side and a source/drain channel on
# the other, a met2 track a net; met1 drops from each terminal to its track.
# A net used in more than one channel has a met3 spine beside its block.

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Every row, spine and channel below follows from these, so the drawing stays
# clean from half to twice each value.

set switch_nmos_w 3.15
set switch_pmos_w 11.25
set pair_cap_g    15.8
set pair_cap_h    19.4

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common draw.tcl]

# A cut of the given size with both metals around it, wider by the margin
proc stacked_cut {cut below above margin x y width height} {
    centred $x $y $width $height
    paint $cut
    centred $x $y [expr {$width + $margin}] [expr {$height + $margin}]
    paint $below
    paint $above
}

# met2 track into a met3 spine, or a met2 bus into a met3 plate or tab
proc via2 {x y {width 0.28} {height 0.28}} {
    stacked_cut via2 m2 m3 0.1 $x $y $width $height
}

proc via3 {x y {width 0.32} {height 0.32}} {
    stacked_cut via3 m3 m4 0.1 $x $y $width $height
}

proc via4 {x y {width 1.18} {height 1.18}} {
    stacked_cut via4 m4 m5 0.24 $x $y $width $height
}


# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# One subcell for each kind, width and gate side, from the PDK generator, with
# its guard ring and a met1 pad on the gate contact.

array set channel {}

proc device {kind width side} {
    global channel
    set cell ccp_stage_${kind}_w[string map {. p} $width]_$side
    if {[info exists channel($cell)]} {
        return $cell
    }
    set top    [expr {$side eq "top"}]
    set length [expr {[string match *g5v0d10v5 $kind] ? 0.5 : 0.15}]
    set params [dict create w $width l $length m 1 nf 1 guard 1 \
                    topc $top botc [expr {1 - $top}] viagate 100]
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw \
        [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    select top cell
    set gate [expr {[string match nfet* $kind] ? "nmos" : "pmos"}]
    if {[string match *g5v0d10v5 $kind]} {
        set gate mv$gate
    }
    select area $gate
    set c [select bbox]
    select clear
    select top cell
    select area m1
    set m [select bbox]
    select clear
    set channel($cell) [list {*}$c [lindex $m 1] [lindex $m 3]]
    return $cell
}

# Place a device with its channel centred on x and its gate edge on y (the
# channel's top edge for a gate on top, its bottom edge for one below).
# Returns the terminal positions: gate pad edge, channel middle, ring side.
proc place {kind width side x y} {
    global channel
    set cell [device $kind $width $side]
    load ccp_stage -silent
    lassign $channel($cell) x1 y1 x2 y2 m1low m1high
    set s 0.005
    set cx [expr {($x1 + $x2) * $s / 2.0}]
    set reference [expr {$side eq "top" ? $y2 : $y1}]
    set ox [expr {$x - $cx}]
    set oy [expr {$y - $reference * $s}]
    box [um $ox] [um $oy] [um $ox] [um $oy]
    getcell $cell child 0 0
    select clear
    set middle [expr {$oy + ($y1 + $y2) * $s / 2.0}]
    set pad [expr {$side eq "top" ? $oy + $m1high * $s : $oy + $m1low * $s}]
    return [list $pad $middle]
}

# Terminal offsets from the channel centre: source/drain stripes, ring side
proc offsets {kind} {
    if {[string match *g5v0d10v5 $kind]} {
        return {0.395 1.065}
    }
    return {0.22 0.79}
}

# ------------------------------------------------------------------------------
# Rows and tracks
# ------------------------------------------------------------------------------
# track(BLOCK,CHANNEL,NET) is the y of a met2 track. reach(...) collects the x
# of its vias, so that each track is drawn from its first via to its last.

array set track {}
array set reach {}

proc tracks {block chan top names} {
    global track
    set y $top
    foreach net $names {
        set track($block,$chan,$net) $y
        set y [expr {$y - 0.8}]
    }
}

proc drop {block chan net x y} {
    global track reach
    set yt $track($block,$chan,$net)
    vwire m1 $x $y $yt
    track_via1 $x $yt
    lappend reach($block,$chan,$net) $x
}

# A transistor in a row: gate side, gate, left and right diffusion, bulk.
# The gate goes to the gate channel, the rest to the source/drain channel.
proc transistor {block kind width side x y gate left right bulk} {
    lassign [place $kind $width $side $x $y] pad middle
    lassign [offsets $kind] sd ring
    if {$side eq "top"} {
        set gchan gate_top
        set dchan sd_low
        set gy [expr {$pad - 0.1}]
    } else {
        set gchan gate_low
        set dchan sd_top
        set gy [expr {$pad + 0.1}]
    }
    drop $block $gchan $gate $x $gy
    drop $block $dchan $left  [expr {$x - $sd}] $middle
    drop $block $dchan $right [expr {$x + $sd}] $middle
    mcon [expr {$x - $ring}] $middle
    drop $block $dchan $bulk  [expr {$x - $ring}] $middle
}

# Draw every track of a block, out to its spine where it has one
proc draw_tracks {block spines} {
    global track reach
    foreach key [array names track $block,*] {
        set net [lindex [split $key ,] 2]
        set xs $reach($key)
        if {[dict exists $spines $net]} {
            set xspine [dict get $spines $net]
            lappend xs $xspine
            via2 $xspine $track($key)
        }
        hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track($key) 0.4
    }
}

proc draw_spines {block spines {extend {}}} {
    global track
    dict for {net x} $spines {
        set ys {}
        foreach key [array names track $block,*,$net] {
            lappend ys $track($key)
        }
        if {[dict exists $extend $net]} {
            lappend ys {*}[dict get $extend $net]
        }
        vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 0.6
    }
}

# ------------------------------------------------------------------------------
# Capacitor cells
# ------------------------------------------------------------------------------
# Generator unit of size s: met3 plate +-(s/2 + 0.93) x +-(s/2 + 0.2) about
# its centre, top plate contact (met4) from -(s/2 + 0.54) to s/2 + 0.91 in x.

proc capcell {name size} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    load ccp_stage -silent
    return $name
}

# A flipped unit is mirrored about its own centre
proc putcap {cell x y {flip 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    if {$flip} {
        sideways
    }
    select clear
    load ccp_stage -silent
}

# Top plate into a spine: met5 down to its level, met4 across, met3 below
proc level_strap {x ytop ylevel xspine {width 1.6}} {
    set h [expr {$width / 2.0}]
    vwire m5 $x [expr {$ytop + $h}] [expr {$ylevel - $h}] $width
    via4 $x $ylevel
    hwire m4 $x $xspine $ylevel 1.42
    via3 $xspine $ylevel 0.8 0.8
}

load ccp_stage -silent

capcell ccp_stage_cap_flying 28.4
capcell ccp_stage_cap_replica 15.8
capcell ccp_stage_cap_pair_g $pair_cap_g
capcell ccp_stage_cap_pair_h $pair_cap_h
load ccp_stage -silent

# ------------------------------------------------------------------------------
# Switches in the deep n-well
# ------------------------------------------------------------------------------
# PMOS row on top, gates up; NMOS row below, gates down. A side left of the
# switch axis x = hx, B side mirrored. The axis is right of the stage axis to
# leave room for the replica capacitors beside the replica logic.

set hx 41.6
set pair_device_x 11.2
set dnw_half [expr {$pair_device_x + 8.0}]
set dnw_top -12.0

# an empty slot keeps the two phases apart in each gate channel
tracks hv gate_top -13.2 {HA ra qb}
tracks hv gate_top -16.4 {HB qa rb}
set hv_pmos_top -19.6
set hv_pmos_bottom [expr {$hv_pmos_top - $switch_pmos_w}]

tracks hv sd_low [expr {$hv_pmos_bottom - 3.5}] \
    {FA HA OUTA ra qb OUTB FB HB qa rb OUTR OUTG nw}
tracks hv sd_top [expr {$track(hv,sd_low,nw) - 2.8}] \
    {FA GA INA ra qb INR FB GB INB qa rb ING pw}
set hv_nmos_bottom [expr {$track(hv,sd_top,pw) - 2.8 - $switch_nmos_w}]

tracks hv gate_low [expr {$hv_nmos_bottom - 1.5}] {GA ra qb}
tracks hv gate_low [expr {$hv_nmos_bottom - 4.7}] {GB qa rb}
set dnw_bottom [expr {$hv_nmos_bottom - 8.5}]

set p g5v0d10v5
# x from the switch axis, width, gate, left and right diffusion
foreach {x w gate left right} [list \
    -$pair_device_x 1              HB   OUTG HA   \
    -8.0            $switch_pmos_w HB   OUTA FA   \
    -4.8            1              rb   ra   nw   \
    -1.6            1              qb   OUTR qa   \
     1.6            1              qa   qb   OUTR \
     4.8            1              ra   nw   rb   \
     8.0            $switch_pmos_w HA   FB   OUTB \
     $pair_device_x 1              HA   HB   OUTG \
] {
    transistor hv pfet_$p $w top [expr {$hx + $x}] $hv_pmos_top $gate $left $right nw
}
foreach {x w gate left right} [list \
    -$pair_device_x 1              GB   ING  GA   \
    -8.0            $switch_nmos_w GB   INA  FA   \
    -4.8            1              rb   INR  ra   \
    -1.6            1              qb   pw   qa   \
     1.6            1              qa   qb   pw   \
     4.8            1              ra   rb   INR  \
     8.0            $switch_nmos_w GA   FB   INB  \
     $pair_device_x 1              GA   GB   ING  \
] {
    transistor hv nfet_$p $w bottom [expr {$hx + $x}] $hv_nmos_bottom $gate $left $right pw
}

# Deep n-well with its n-well ring, and the n-well of the PMOS row joined to it
set dnw [list [expr {$hx - $dnw_half}] $dnw_bottom [expr {$hx + $dnw_half}] $dnw_top]
box [um [lindex $dnw 0]] [um [lindex $dnw 1]] [um [lindex $dnw 2]] [um [lindex $dnw 3]]
sky130::mvdeep_nwell_draw
rect nwell [expr {$hx - $dnw_half - 0.5}] [expr {$hv_pmos_bottom - 2.4}] \
    [expr {$hx + $dnw_half + 0.5}] [expr {$dnw_top - 0.5}]

# the ring is tied to nw at the nw track
set ring_x [expr {[lindex $dnw 0] - 0.03}]
mcon $ring_x $track(hv,sd_low,nw)
track_via1 $ring_x $track(hv,sd_low,nw)
lappend reach(hv,sd_low,nw) $ring_x

# Spines by their distance from the deep n-well. Nets of one phase are kept
# together: FA, HA and GA apart from FB, HB and GB, and ra and qb apart from
# rb and qa.
set hv_spines [dict create]
foreach {net x} {FA 2.0 HA 3.2 GA 4.4 INA 5.6 OUTA 6.8 ra 8.4 qb 10.0 qa 13.2 rb 14.8} {
    dict set hv_spines $net [expr {$hx - $dnw_half - $x}]
}
foreach {net x} {FB 2.0 HB 3.2 GB 4.4 INB 5.6 OUTB 6.8 INR 8.0 OUTR 9.2} {
    dict set hv_spines $net [expr {$hx + $dnw_half + $x}]
}
draw_tracks hv $hv_spines

# ------------------------------------------------------------------------------
# Gate-drive pair capacitors
# ------------------------------------------------------------------------------
# One row over the switches, mirrored about the switch axis, the A units
# flipped. Each unit reaches its own plate bus by the same tab as its mirror
# image, and its top plate the same way into its spine. The met4 levels sit
# below the row and above the replica straps.

# shared with the flying capacitors
set tab_w    3.0
set ck_spine 66.0

# The units are centred on one line, so the tabs of mirror images are equal.
# Neighbouring met3 plates are 1.34 um apart.
set pair_plate  [dict create G [expr {$pair_cap_g / 2.0 + 0.2}] H [expr {$pair_cap_h / 2.0 + 0.2}]]
set pair_half   [tcl::mathfunc::max {*}[dict values $pair_plate]]
set pair_bottom [expr {$dnw_top + 13.0}]
set pair_y      [expr {$pair_bottom + $pair_half}]
set pair_top    [expr {$pair_y + $pair_half}]
set pair_cka    [expr {$pair_bottom - 2.0}]
set pair_ckb    [expr {$pair_top + 2.0}]
set inner_x     [expr {$pair_cap_h / 2.0 + 1.6}]
set outer_x     [expr {$inner_x + ($pair_cap_h + $pair_cap_g) / 2.0 + 3.2}]
set f_x         [expr {$inner_x + $pair_cap_h / 2.0 + 1.6}]

set level [dict create G [expr {$pair_bottom - 4.0}] H [expr {$pair_bottom - 6.0}] \
               F [expr {$pair_bottom - 8.0}]]
set extend [dict create]

# x from the switch axis, node, branch
foreach {x kind branch} [list -$outer_x G A -$inner_x H A $inner_x H B $outer_x G B] {
    set xc [expr {$hx + $x}]
    set half [dict get $pair_plate $kind]
    putcap ccp_stage_cap_pair_[string tolower $kind] $xc $pair_y [expr {$branch eq "A"}]
    if {$branch eq "A"} {
        rect m3 [expr {$xc - $tab_w / 2}] [expr {$pair_y - $half + 0.5}] \
            [expr {$xc + $tab_w / 2}] [expr {$pair_cka - 0.8}]
        via2 $xc $pair_cka 2.4 0.8
    } else {
        rect m3 [expr {$xc - $tab_w / 2}] [expr {$pair_y + $half - 0.5}] \
            [expr {$xc + $tab_w / 2}] [expr {$pair_ckb + 0.8}]
        via2 $xc $pair_ckb 2.4 0.8
    }
    set net $kind$branch
    set y [dict get $level $kind]
    via4 $xc $pair_y
    level_strap $xc $pair_y $y [dict get $hv_spines $net]
    dict lappend extend $net $y
}

# CKA bus from the left spine to the inner A tab, CKB from the inner B tab
# past the right spine to the outer one
hwire m2 -$ck_spine [expr {$hx - $inner_x + 1.2}] $pair_cka 1.2
hwire m2 [expr {$hx + $inner_x - 1.2}] [expr {max($hx + $outer_x + 1.2, $ck_spine)}] $pair_ckb 1.2

# ------------------------------------------------------------------------------
# Flying capacitors
# ------------------------------------------------------------------------------

# Columns A B B A in every row: the A and B centroids coincide in x and y,
# and each column's top plates share one met5 strap that crosses no plate of
# the other branch. The bottom plates reach their buses by equal tabs, A down
# and B up, so no bus runs under a plate.
set columns {-48 -16 16 48}
set branches {A B B A}
set plate_h 14.4
set row_pitch 36.8
set row0_bottom [expr {$pair_top + 9.0}]
set bus_off 2.0
set f_spine 69.0

set first_row_y [expr {$row0_bottom + $plate_h}]
set last_row_y [expr {$first_row_y + 2 * $row_pitch}]
set fa_join [expr {$row0_bottom - 6.5}]
set fb_join [expr {$last_row_y + $plate_h + 6.6}]
set cka_ys {}
set ckb_ys {}

for {set r 0} {$r < 3} {incr r} {
    set yc [expr {$first_row_y + $r * $row_pitch}]
    set ybot [expr {$yc - $plate_h}]
    set ytop [expr {$yc + $plate_h}]
    set cka [expr {$ybot - $bus_off}]
    set ckb [expr {$ytop + $bus_off}]
    lappend cka_ys $cka
    lappend ckb_ys $ckb
    foreach x $columns branch $branches {
        putcap ccp_stage_cap_flying $x $yc
        if {$branch eq "A"} {
            rect m3 [expr {$x - $tab_w / 2}] [expr {$ybot + 0.5}] [expr {$x + $tab_w / 2}] [expr {$cka - 0.8}]
            via2 $x $cka 2.4 0.8
        } else {
            rect m3 [expr {$x - $tab_w / 2}] [expr {$ytop - 0.5}] [expr {$x + $tab_w / 2}] [expr {$ckb + 0.8}]
            via2 $x $ckb 2.4 0.8
        }
        via4 $x $yc 2.4 2.0
    }
    # CKA bus from the left spine to the last A tab, CKB from the right spine
    hwire m2 -$ck_spine [expr {[lindex $columns end] + 1.2}] $cka 1.2
    hwire m2 [expr {[lindex $columns 1] - 1.2}] $ck_spine $ckb 1.2
}

# CKA and CKB spines (met2), the ports of the plates, down to the pair buses
vwire m2 -$ck_spine [expr {$pair_cka - 0.6}] [expr {[lindex $cka_ys end] + 0.6}] 2.0
vwire m2  $ck_spine [expr {$pair_ckb - 0.6}] [expr {[lindex $ckb_ys end] + 0.6}] 2.0

# Top-plate straps: FA columns joined below the array, FB columns above it and
# brought down the right side, both on met5
foreach x $columns branch $branches {
    if {$branch eq "A"} {
        vwire m5 $x $fa_join [expr {$last_row_y + 1.5}] 3.0
    } else {
        vwire m5 $x [expr {$first_row_y - 1.5}] $fb_join 3.0
    }
}
hwire m5 [lindex $columns 0] [lindex $columns end] $fa_join 3.0
hwire m5 [lindex $columns 1] $f_spine $fb_join 3.0
vwire m5 $f_spine $fa_join $fb_join 3.0

# FA and FB down between the pair units to their spines, mirror images below
# the pair row
hwire m5 [expr {$hx + $f_x}] $f_spine $fa_join 3.0
foreach net {FA FB} x [list [expr {$hx - $f_x}] [expr {$hx + $f_x}]] {
    level_strap $x $fa_join [dict get $level F] [dict get $hv_spines $net] 2.0
    dict lappend extend $net [dict get $level F]
}

# ------------------------------------------------------------------------------
# Start-up clamp
# ------------------------------------------------------------------------------
# XMC has its body on VSS, so it sits in the substrate below the replica
# capacitors, outside the deep n-well, with its own ring. Its tracks reach the
# INA and OUTA spines left of the switches and a VSS spine beside the replica
# logic.

# The clamp's gate track runs below the switches' gate channel, whose tracks
# reach out to the replica spines and would cross it.
set mc_x 3.0
set mc_top [expr {$track(hv,sd_top,pw) - 1.6}]
set mc_gate [expr {$mc_top - 14.1}]
tracks mc sd_top   $mc_top {INA OUTA VSS}
tracks mc gate_low [expr {min($mc_gate - 2.7, $dnw_bottom - 0.8)}] {INA}
transistor mc nfet_g5v0d10v5 10 bottom $mc_x $mc_gate INA INA OUTA VSS
set vss_spine -45.2
draw_tracks mc [dict create INA [dict get $hv_spines INA] OUTA [dict get $hv_spines OUTA] \
                    VSS $vss_spine]

# ------------------------------------------------------------------------------
# Replica capacitors
# ------------------------------------------------------------------------------
# Two by two between the replica logic and the switches. Top plates reach
# their spines on met5: the right column straight across, the left column
# around the outside of the pair (ra above it, rb below it), so that no strap
# crosses another replica capacitor. Bottom plates reach the replica logic's
# spines on met2.

set rcap_x {-21.5 -2.5}
set rcap_y {-21.0 -41.0}
foreach {col row top bottom dy} {
    0 0 ra RXB  5.5
    1 0 qb RY   0.0
    0 1 rb RYB -5.5
    1 1 qa RX   0.0
} {
    set x [lindex $rcap_x $col]
    set y [lindex $rcap_y $row]
    putcap ccp_stage_cap_replica $x $y
    # top plate
    set xs [dict get $hv_spines $top]
    set yv [expr {$y + $dy}]
    via4 $x $yv
    if {$col == 0} {
        set ys [expr {$y + ($dy > 0 ? 10.4 : -11.4)}]
        vwire m5 $x [expr {$yv - 0.8 * ($ys > $yv ? 1 : -1)}] $ys 1.6
    } else {
        set ys $yv
    }
    via4 $xs $ys
    via3 $xs $ys 0.8 0.8
    hwire m5 $x $xs $ys 1.6
    dict lappend extend $top $ys
    # bottom plate: left edge in the left column, lower edge in the right one
    if {$col == 0} {
        set xv [expr {$x - 9.1}]
        set yv $y
        rect m3 [expr {$x - 9.5}] [expr {$y - 0.6}] [expr {$x - 8.6}] [expr {$y + 0.6}]
    } else {
        set xv [expr {$x - 4.0}]
        set yv [expr {$y - 9.2}]
        rect m3 [expr {$xv - 0.8}] [expr {$y - 7.6}] [expr {$xv + 0.8}] [expr {$yv - 0.6}]
    }
    via2 $xv $yv 0.6 0.6
    dict set plate $bottom [list $xv $yv]
}
dict lappend extend INA $track(mc,sd_top,INA) $track(mc,gate_low,INA)
dict lappend extend OUTA $track(mc,sd_top,OUTA)
draw_spines hv $hv_spines $extend

# ------------------------------------------------------------------------------
# Replica clock logic, 1.8 V
# ------------------------------------------------------------------------------

set lv_pmos_top -19.6
set lv_nmos_bottom -39.6

# as in the deep n-well, nets in antiphase are never neighbours: an empty slot
# keeps RX and rck apart, and another rck and rckb
tracks lv gate_top -14.0 {CLK rckb RX}
tracks lv gate_top -17.2 {rck RY}
tracks lv sd_low   -23.6 {rck VDD rckb rxmid RX RYB rymid RY RXB}
tracks lv sd_top   -31.2 {rck}
tracks lv sd_top   -32.8 {rckb RX RYB VSS RY RXB}
tracks lv gate_low -40.8 {CLK rckb RX}
tracks lv gate_low -44.0 {rck RY}

foreach {x w gate left right} {
    -65.5 0.84 CLK  rck   VDD
    -60.7 0.84 rck  rckb  VDD
    -58.3 1.68 rck  rxmid VDD
    -55.9 1.68 RY   RX    rxmid
    -53.5 1.68 rckb rymid VDD
    -51.1 1.68 RX   RY    rymid
    -48.7 0.84 RX   RXB   VDD
    -46.3 0.84 RY   RYB   VDD
} {
    transistor lv pfet_01v8 $w top $x $lv_pmos_top $gate $left $right VDD
}
foreach {x w gate left right} {
    -65.5 0.42 CLK  rck   VSS
    -60.7 0.42 rck  rckb  VSS
    -58.3 0.42 rck  RX    VSS
    -55.9 0.42 RY   RX    VSS
    -53.5 0.42 rckb RY    VSS
    -51.1 0.42 RX   RY    VSS
    -48.7 0.42 RX   RXB   VSS
    -46.3 0.42 RY   RYB   VSS
} {
    transistor lv nfet_01v8 $w bottom $x $lv_nmos_bottom $gate $left $right VSS
}
rect nwell -66.8 -23.0 -45.0 -18.3

set lv_spines [dict create CLK -44.0 rck -42.4 rckb -39.2 \
                   RXB -37.6 RY -36.0 RX -33.6 RYB -32.0 VSS $vss_spine]
draw_tracks lv $lv_spines

# bottom plates of the replica capacitors, on met2 from the spines
set extend [dict create]
dict for {net at} $plate {
    lassign $at xv yv
    set xs [dict get $lv_spines $net]
    via2 $xs $yv
    hwire m2 $xs $xv $yv 0.7
    dict lappend extend $net $yv
}
dict lappend extend VSS $track(mc,sd_top,VSS)
draw_spines lv $lv_spines $extend

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

proc spine_pin {name x y} {
    pin $name m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc track_pin {name x y} {
    pin $name m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

foreach {name net chan} {INA INA sd_top INB INB sd_top OUTA OUTA sd_low
                         OUTB OUTB sd_low INR INR sd_top OUTR OUTR sd_low
                         fa FA sd_top fb FB sd_top
                         ga GA sd_top gb GB sd_top ha HA sd_low hb HB sd_low
                         ra ra sd_top rb rb sd_top qa qa sd_top qb qb sd_top} {
    spine_pin $name [dict get $hv_spines $net] $track(hv,$chan,$net)
}
foreach {name chan} {ING sd_top OUTG sd_low nw sd_low pw sd_top} {
    track_pin $name [lindex $reach(hv,$chan,$name) 0] $track(hv,$chan,$name)
}
track_pin VDD [lindex $reach(lv,sd_low,VDD) 0] $track(lv,sd_low,VDD)
track_pin VSS [lindex $reach(lv,sd_top,VSS) 0] $track(lv,sd_top,VSS)
spine_pin CLK [dict get $lv_spines CLK] $track(lv,gate_top,CLK)
set ck_pin [expr {$row0_bottom + 46.0}]
pin CKA m2 [expr {-$ck_spine - 0.5}] $ck_pin [expr {-$ck_spine + 0.5}] [expr {$ck_pin + 1.0}]
pin CKB m2 [expr {$ck_spine - 0.5}] $ck_pin [expr {$ck_spine + 0.5}] [expr {$ck_pin + 1.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ccp_stage.gds
quit -noprompt
