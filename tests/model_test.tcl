# ==============================================================================
# model_test.tcl  Tests of the pump model fit and the model itself
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
set script [file join $root scripts model.tcl]
set work [work_folder model_test]

proc fit_case {name {design ccp}} {
    global script cases
    set output [exec tclsh $script fit [file join $cases $name.txt] $design]
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Fit of a known pump
# ------------------------------------------------------------------------------

set fitted [fit_case model_known]
foreach {key expected tolerance} {
    a1          0.98     0.001
    c1_pf       10       0.01
    rout1_kohm  5        0.01
    qrev1_fc    50       0.1
    qin1_fc     -4       0.1
    qbp1_fc     800      0.5
    a2          0.97     0.001
    c2_pf       9        0.01
    qrev2_fc    40       0.1
    qin2_fc     2        0.1
    qbp2_fc     700      0.5
    qclk_fc     150      0.5
    iidle_ua    17.03    0.01
    ctotal_pf   112.08   0.01
    rdiv_mohm   1        0.001
    ratio_0     0.33     1e-6
    ratio_7     0.26     1e-6
    voffset_mv  2        0.01
} {
    check "fit $key" {[dict exists $fitted $key] && [near [dict get $fitted $key] $expected $tolerance]}
}
check "fit on a line" {[dict get $fitted fit_dev1_pct] < 0.01 && [dict get $fitted fit_dev2_pct] < 0.01}

# ------------------------------------------------------------------------------
# Fit of a known three-stage pump
# ------------------------------------------------------------------------------

# Every stage differs from the others, so a swapped stage fails too
set fitted [fit_case model_three_known ccp3]
foreach {key expected tolerance} {
    a1          0.98     0.001
    c1_pf       10       0.01
    qrev1_fc    50       0.1
    qin1_fc     -4       0.1
    qbp1_fc     800      0.5
    a2          0.96     0.001
    c2_pf       9        0.01
    qrev2_fc    40       0.1
    qin2_fc     2        0.1
    qbp2_fc     700      0.5
    a3          0.93     0.001
    c3_pf       8        0.01
    rout3_kohm  6.25     0.01
    qrev3_fc    30       0.1
    qin3_fc     -1       0.1
    qbp3_fc     600      0.5
    qclk_fc     150      0.5
    iidle_ua    17.06    0.01
    ctotal_pf   112.58   0.01
    rdiv_mohm   1.5      0.001
    ratio_0     0.253    1e-6
    ratio_7     0.227    1e-6
    voffset_mv  3        0.01
} {
    check "three-stage fit $key" {[dict exists $fitted $key] && [near [dict get $fitted $key] $expected $tolerance]}
}
check "three-stage fit on a line" {[dict get $fitted fit_dev3_pct] < 0.01}

# A three-stage log fitted as ccp stops at stage 2
set fitted [fit_case model_three_known]
check "two stages of a three-stage log" {![dict exists $fitted a3] && [near [dict get $fitted a2] 0.96 0.001]}

# ------------------------------------------------------------------------------
# Missing, garbled and impossible figures fail
# ------------------------------------------------------------------------------

foreach name {model_missing model_garbled model_ratio_range missing_file} {
    set status [catch {fit_case $name}]
    check "$name fails" {$status != 0}
}
foreach name {model_three_missing model_known} {
    set status [catch {fit_case $name ccp3}]
    check "$name as ccp3 fails" {$status != 0}
}

# A code out of order is a circuit fault that the trim steps report, so the
# fit carries it
set status [catch {fit_case model_ratios} fitted]
check "model_ratios carried" {$status == 0 && [dict exists $fitted ratio_4] &&
                              [near [dict get $fitted ratio_4] 0.33 1e-6] &&
                              [near [dict get $fitted ratio_3] 0.30 1e-6]}

# ------------------------------------------------------------------------------
# Model against the ideal tripler
# ------------------------------------------------------------------------------

# Two lossless stages of C = 10 pF hold VOUT = 3 VDD - I T / C before each
# packet, and the mean lies half a ripple step above. Every packet draws
# three times its charge from the supply.
set image [file join $work open.vvp]
exec iverilog -g2012 -o $image [file join $root model ccp_pump.sv] \
    [file join $root model pump_open_tb.sv]
set ideal {+a1=1 +a2=1 +c1=10e-12 +c2=10e-12 +qrev1=0 +qrev2=0 +qin1=0 +qin2=0
           +qbp1=0 +qbp2=0 +qclk=0 +iidle=0 +ctotal=112.5e-12 +rdiv=1e15}
set output [exec vvp -n $image {*}$ideal +vdd=1.8 +iload=20e-6 +tick_ns=1]
regexp -line {^vout_model = (\S+)$} $output -> vout
regexp -line {^idd_model_ua = (\S+)$} $output -> idd
set expected [expr {3 * 1.8 - 20e-6 * 100e-9 / 10e-12 + 20e-6 * 100e-9 / (4 * 112.5e-12)}]
check "ideal output" {[info exists vout] && [near $vout $expected 0.001]}
check "ideal supply" {[info exists idd] && [near $idd 60.0 0.1]}

# The same pump with no load but the divider settles at the same formula
set output [exec vvp -n $image {*}[lrange $ideal 0 end-1] +rdiv=2.6e5 +vdd=1.8 +iload=0]
regexp -line {^vout_model = (\S+)$} $output -> vout
set vlow [expr {3 * 1.8 / (1 + 100e-9 / (10e-12 * 2.6e5))}]
check "ideal divider load" {[near $vout $vlow 0.01]}

# ------------------------------------------------------------------------------
# Model with two and three stages
# ------------------------------------------------------------------------------

proc open_figure {image arguments name} {
    set output [exec vvp -n $image {*}$arguments +vdd=1.8 +iload=20e-6 +tick_ns=1]
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return -1
    }
    return $value
}

# Closed form of an N-stage chain before each packet, with the mean half a
# ripple step above it:
#   VOUT = VDD (1 + sum A_k) - sum (QREV_k + sum_{j>k} QIN_j) / C_k
#          - (I T / 2) sum 1/C_k
# The input charges are large, so that a later stage's QIN left out or put on
# the wrong stage moves the output by more than the tolerance.
set chain {+a1=0.98 +c1=10e-12 +qrev1=50e-15 +qin1=-4e-15
           +a2=0.96 +c2=9e-12  +qrev2=40e-15 +qin2=60e-15
           +a3=0.93 +c3=8e-12  +qrev3=30e-15 +qin3=-40e-15
           +qbp1=0 +qbp2=0 +qbp3=0 +qclk=0 +iidle=0 +ctotal=112.5e-12 +rdiv=1e15}
set packet [expr {20e-6 * 100e-9 / 2}]
set ripple [expr {20e-6 * 100e-9 / (4 * 112.5e-12)}]
set hand_two [expr {1.8 * (1 + 0.98 + 0.96)
                    - (50e-15 + 60e-15) / 10e-12 - 40e-15 / 9e-12
                    - $packet * (1 / 10e-12 + 1 / 9e-12) + $ripple}]
set hand_three [expr {1.8 * (1 + 0.98 + 0.96 + 0.93)
                      - (50e-15 + 60e-15 - 40e-15) / 10e-12 - (40e-15 - 40e-15) / 9e-12
                      - 30e-15 / 8e-12
                      - $packet * (1 / 10e-12 + 1 / 9e-12 + 1 / 8e-12) + $ripple}]

set default_two [open_figure $image $chain vout_model]
set two [open_figure $image [list {*}$chain +stages=2] vout_model]
set three [open_figure $image [list {*}$chain +stages=3] vout_model]

# 5.069978 V is what the model's earlier two-stage packet formulas print for
# these values
check "stages=2 as the default" {$two eq $default_two}
check "stages=2 as the two-stage formulas" {$two eq "5.069978"}
check "stages=2 closed form" {[near $two $hand_two 0.0005]}
check "stages=3 above two" {$three > $two + 1.0}
check "stages=3 closed form" {[near $three $hand_three 0.0005]}

# Each stage passes the last one's packet, I T / 2, plus the extra input of
# the stages after it. V1 is 2 VDD less its packet and reverse charge over C1,
# and the supply gives stage 1's input and every stage's packet, twice a
# period.
set q3 $packet
set q2 [expr {$q3 - 40e-15}]
set q1 [expr {$q2 + 60e-15}]
set v1 [open_figure $image [list {*}$chain +stages=3] vmid_model]
set idd [open_figure $image [list {*}$chain +stages=3] idd_model_ua]
check "stages=3 V1" {[near $v1 [expr {1.8 * (1 + 0.98) - ($q1 + 50e-15) / 10e-12}] 0.0005]}
check "stages=3 supply" {[near $idd [expr {1e6 * 2 * ($q1 - 4e-15 + $q1 + $q2 + $q3) / 100e-9}] 0.05]}

# Three lossless stages: four packets of supply charge each, and VMID is V1,
# 2 VDD less its packet over C before every packet
set quadrupler [list {*}$ideal +a3=1 +c3=10e-12 +qrev3=0 +qin3=0 +qbp3=0 +stages=3]
set idd [open_figure $image $quadrupler idd_model_ua]
set vmid [open_figure $image $quadrupler vmid_model]
check "ideal quadrupler supply" {[near $idd 80.0 0.1]}
check "ideal quadrupler V1" {[near $vmid [expr {2 * 1.8 - 20e-6 * 100e-9 / 2 / 10e-12}] 0.001]}

# A stage count other than 2 or 3 stops the model
check "stages=4 refused" {[catch {exec vvp -n $image +stages=4 +vdd=1.8}] != 0}

finish $work
