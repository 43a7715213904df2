# ==============================================================================
# ccp_stage.tcl  Layout of one cross-coupled doubler stage with its well rails
# ==============================================================================
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccp_stage.tcl
#
# Coordinates are in um, with the stage axis on x = 0.
#
#   y > 0   the twelve flying-capacitor units in a common-centroid 4 x 3
#           array, columns A B B A. Bottom plates (met3) reach the CKA and CKB
#           buses (met2) in the channels between rows, every unit by the same
#           tab; top plates (met4) reach one met5 strap a column.
#   y < 0   left: the 1.8 V replica clock logic on VDD and VSS
#           middle: the four 0.5 pF replica capacitors, two by two
#           right: the deep n-well, on the switch axis x = 36. Its upper part
#           is the n-well nw with every 5 V PMOS, its lower part the isolated
#           p-well pw with every other 5 V NMOS. A side left of the switch
#           axis, B side mirrored to the right.
#           below the replica capacitors: the start-up clamp in the substrate
#
# Every transistor is one kit generator cell with its own guard ring. Each
# row of devices has a gate channel on one side and a source/drain channel on
# the other, a met2 track a net; met1 drops from each terminal to its track.
# A net used in more than one channel has a met3 spine beside its block.

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] common draw.tcl]

# met1 vertical into a met2 track: met1 is widened along y, met2 along x
proc track_via1 {x y} {
    centred $x $y 0.26 0.26
    paint via1
    centred $x $y 0.26 0.36
    paint m1
    centred $x $y 0.36 0.26
    paint m2
}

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

load ccp_stage -silent

# ------------------------------------------------------------------------------
# Flying capacitors
# ------------------------------------------------------------------------------
# Generator unit, 28.4 x 28.4 um: met3 plate +-15.13 x +-14.4 about its
# centre, top plate contact (met4) from -14.7 to 13.3 in x and +-14 in y.

proc capcell {name size} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    load ccp_stage -silent
    return $name
}

proc putcap {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    select clear
    load ccp_stage -silent
}

capcell ccp_stage_cap_flying 28.4
capcell ccp_stage_cap_replica 15.8
load ccp_stage -silent

# Columns A B B A in every row: the A and B centroids coincide in x and y,
# and each column's top plates share one met5 strap that crosses no plate of
# the other branch. The bottom plates reach their buses by equal tabs, A down
# and B up, so no bus runs under a plate.
set columns {-48 -16 16 48}
set branches {A B B A}
set plate_h 14.4
set row_pitch 36.8
set row0_bottom 4.0
set tab_w 3.0
set bus_off 2.0
set ck_spine 66.0
set f_spine  69.0
set fa_join -2.5
set fb_join 113.0
set fb_route -8.0

set first_row_y [expr {$row0_bottom + $plate_h}]
set last_row_y [expr {$first_row_y + 2 * $row_pitch}]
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

# CKA and CKB spines (met2), the ports of the plates
vwire m2 -$ck_spine [expr {[lindex $cka_ys 0] - 0.6}] [expr {[lindex $cka_ys end] + 0.6}] 2.0
vwire m2  $ck_spine [expr {[lindex $ckb_ys 0] - 0.6}] [expr {[lindex $ckb_ys end] + 0.6}] 2.0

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
vwire m5 $f_spine [expr {$fb_route - 1.5}] $fb_join 3.0

# ------------------------------------------------------------------------------
# Switches in the deep n-well
# ------------------------------------------------------------------------------
# PMOS row on top, gates up; NMOS row below, gates down. A side left of the
# switch axis x = hx, B side mirrored. The axis is right of the stage axis to
# leave room for the replica capacitors beside the replica logic.

set hx 36.0
set hv_pmos_top -19.6
set hv_nmos_bottom -71.9

tracks hv gate_top -14.0 {FA ra qb FB qa rb}
tracks hv sd_low   -45.6 {FA OUTA ra qb OUTB FB qa rb OUTR nw}
tracks hv sd_top   -55.6 {FA INA ra qb INR FB INB qa rb pw}

# the empty slot keeps qb and FB apart
tracks hv gate_low -73.4 {FA ra qb}
tracks hv gate_low -76.6 {FB qa rb}

set p g5v0d10v5
# x from the switch axis, width, gate, left and right diffusion
foreach {x w gate left right} {
    -8.0 22.5 FB   OUTA FA
    -4.8 1    rb   ra   nw
    -1.6 1    qb   OUTR qa
     1.6 1    qa   qb   OUTR
     4.8 1    ra   nw   rb
     8.0 22.5 FA   FB   OUTB
} {
    transistor hv pfet_$p $w top [expr {$hx + $x}] $hv_pmos_top $gate $left $right nw
}
foreach {x w gate left right} {
     -8.0 6.3 FB  INA  FA
     -4.8 1   rb  INR  ra
     -1.6 1   qb  pw   qa
      1.6 1   qa  qb   pw
      4.8 1   ra  rb   INR
      8.0 6.3 FA  FB   INB
} {
    transistor hv nfet_$p $w bottom [expr {$hx + $x}] $hv_nmos_bottom $gate $left $right pw
}

# Deep n-well with its n-well ring, and the n-well of the PMOS row joined to it
set dnw [list [expr {$hx - 16.0}] -80.4 [expr {$hx + 16.0}] -12.0]
box [um [lindex $dnw 0]] [um [lindex $dnw 1]] [um [lindex $dnw 2]] [um [lindex $dnw 3]]
sky130::mvdeep_nwell_draw
rect nwell [expr {$hx - 16.5}] -44.5 [expr {$hx + 16.5}] -12.5

# the ring is tied to nw at the nw track
set ring_x [expr {[lindex $dnw 0] - 0.03}]
mcon $ring_x $track(hv,sd_low,nw)
track_via1 $ring_x $track(hv,sd_low,nw)
lappend reach(hv,sd_low,nw) $ring_x

# ra and qb move together, and so do rb and qa: the two pairs are kept apart
set hv_spines [dict create]
foreach {net x} {FA -18.0 INA -19.2 OUTA -20.4 ra -22.0 qb -23.6 qa -26.8 rb -28.4
                 FB 18.0 INB 19.2 OUTB 20.4 INR 21.6 OUTR 22.8} {
    dict set hv_spines $net [expr {$hx + $x}]
}
draw_tracks hv $hv_spines

# ------------------------------------------------------------------------------
# Start-up clamp
# ------------------------------------------------------------------------------
# XMC has its body on VSS, so it sits in the substrate below the replica
# capacitors, outside the deep n-well, with its own ring. Its tracks reach the
# INA and OUTA spines left of the switches and a VSS spine beside the replica
# logic.

set mc_x 3.0
tracks mc sd_top   -64.4 {INA OUTA VSS}
tracks mc gate_low -81.2 {INA}
transistor mc nfet_g5v0d10v5 10 bottom $mc_x -78.5 INA INA OUTA VSS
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
set extend [dict create]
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
dict lappend extend FA $fa_join
dict lappend extend FB $fb_route
dict lappend extend INA $track(mc,sd_top,INA) $track(mc,gate_low,INA)
dict lappend extend OUTA $track(mc,sd_top,OUTA)
draw_spines hv $hv_spines $extend

# FA from the join below the array, FB from the right spine, down to met3
hwire m5 $f_spine [dict get $hv_spines FB] $fb_route 3.0
foreach net {FA FB} y [list $fa_join $fb_route] {
    set xs [dict get $hv_spines $net]
    via4 $xs $y 1.6 1.6
    via3 $xs $y 1.2 1.2
}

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
                         ra ra sd_top rb rb sd_top qa qa sd_top qb qb sd_top} {
    spine_pin $name [dict get $hv_spines $net] $track(hv,$chan,$net)
}
track_pin nw  [lindex $reach(hv,sd_low,nw) 0] $track(hv,sd_low,nw)
track_pin pw  [lindex $reach(hv,sd_top,pw) 0] $track(hv,sd_top,pw)
track_pin VDD [lindex $reach(lv,sd_low,VDD) 0] $track(lv,sd_low,VDD)
track_pin VSS [lindex $reach(lv,sd_top,VSS) 0] $track(lv,sd_top,VSS)
spine_pin CLK [dict get $lv_spines CLK] $track(lv,gate_top,CLK)
pin CKA m2 [expr {-$ck_spine - 0.5}] 50.0 [expr {-$ck_spine + 0.5}] 51.0
pin CKB m2 [expr {$ck_spine - 0.5}] 50.0 [expr {$ck_spine + 0.5}] 51.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ccp_stage.gds
quit -noprompt
