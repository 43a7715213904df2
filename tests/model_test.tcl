# ==============================================================================
# model_test.tcl  Tests of the pump model fit and the model itself
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
set script [file join $root scripts model.tcl]
set work [work_folder model_test]

proc fit_case {name} {
    global script cases
    set output [exec tclsh $script fit [file join $cases $name.txt]]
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
# Missing, garbled and impossible figures fail
# ------------------------------------------------------------------------------

foreach name {model_missing model_garbled model_ratio_range missing_file} {
    set status [catch {fit_case $name}]
    check "$name fails" {$status != 0}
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

finish $work
