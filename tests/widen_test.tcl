# ==============================================================================
# widen_test.tcl  Tests of the widen netlist scaling
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
set script [file join $root scripts widen.tcl]
set work [work_folder widen_test]

proc double {input} {
    global script work
    set output [file join $work [file rootname [file tail $input]].out]
    exec tclsh $script double $input $output
    set channel [open $output r]
    set text [read $channel]
    close $channel
    return $text
}

proc scale {factor input} {
    global script work
    set output [file join $work [file rootname [file tail $input]].scaled]
    exec tclsh $script scale $factor $input $output
    set channel [open $output r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

proc size {text device key} {
    regexp -line -nocase "^$device .*\\m$key=(\\S+)" $text -> value
    return $value
}

# ------------------------------------------------------------------------------
# Known widths come out doubled
# ------------------------------------------------------------------------------

set text [double [file join $cases widen_known.spice]]
check "nmos width"     {[size $text XMNA w] == 12.0}
check "nmos area"      {[size $text XMNA as] == 3.48 && [size $text XMNA ad] == 3.48}
check "nmos perimeter" {[size $text XMNA ps] == 24.58 && [size $text XMNA pd] == 24.58}
check "nmos length"    {[size $text XMNA l] == 0.5}
check "continued pmos" {[size $text XMPA w] == 24.0 && [size $text XMPA as] == 6.96}
check "upper case"     {[size $text XMNB w] == 5.0 && [size $text XMNB ad] == 1.45}
check "capacitor kept" {[size $text XCA1 w] == 28.4}
check "clamp kept"     {[size $text XMC w] == 2}
check "replica kept"   {[size $text XMRNA w] == 1}
check "driver kept"    {[regexp -line {^XMNA OUT .* w=34 } $text]}

# ------------------------------------------------------------------------------
# Extracted stage: switches found by their nodes
# ------------------------------------------------------------------------------

set text [double [file join $cases widen_extracted.spice]]
check "extracted nmos"  {[size $text X17 w] == 12.6}
check "extracted pmos"  {[size $text X37 w] == 45.0}
check "clamp on ports"  {[size $text X21 w] == 10}
check "replica kept"    {[size $text X32 w] == 1 && [size $text X13 w] == 1}

# ------------------------------------------------------------------------------
# Other factors: width and areas scale, perimeters take twice the added width
# ------------------------------------------------------------------------------

set text [scale 0.71 [file join $cases widen_known.spice]]
check "scaled nmos width"     {[near [size $text XMNA w] 4.26]}
check "scaled nmos area"      {[near [size $text XMNA as] 1.2354] && [near [size $text XMNA ad] 1.2354]}
check "scaled nmos perimeter" {[near [size $text XMNA ps] 9.1] && [near [size $text XMNA pd] 9.1]}
check "scaled pmos"           {[near [size $text XMPA w] 8.52] && [near [size $text XMPA ps] 17.62]}
check "scaled replica kept"   {[size $text XMRNA w] == 1}

set text [scale 1.41 [file join $cases widen_extracted.spice]]
check "scaled extracted nmos" {[near [size $text X17 w] 8.883] && [near [size $text X17 pd] 18.346]}
check "scaled clamp kept"     {[size $text X21 w] == 10}

set text [scale 0.5 [file join $cases widen_pairs.spice]]
check "pair-driven nmos"      {[near [size $text X48 w] 3.15] && [near [size $text X48 ps] 6.88]}
check "pair-driven pmos"      {[near [size $text X12 w] 11.25] && [near [size $text X12 ad] 3.2625]}
check "gate pairs kept"       {[size $text X5 w] == 1 && [size $text X6 w] == 1}

set text [scale 2 [file join $cases widen_known.spice]]
check "scale 2 is double"     {$text eq [double [file join $cases widen_known.spice]]}

foreach factor {0 -0.5 -2 two 1,4 "" 1e400} {
    set status [catch {scale $factor [file join $cases widen_known.spice]}]
    check "factor '$factor' fails" {$status != 0}
}

# ------------------------------------------------------------------------------
# Figures read from a deck's log
# ------------------------------------------------------------------------------

set reader [interp create]
$reader eval [list source $script]
set log "vout_open           =  5.7e+00 from=  4.0e-06 to=  5.0e-06\nvout_open = 5.709082e+00\nreverse_pct = 8.283e+00"
check "figure read"    {[$reader eval [list figure $log vout_open]] == 5.709082}
check "second figure"  {[$reader eval [list figure $log reverse_pct]] == 8.283}
check "missing figure" {[catch {$reader eval [list figure $log drift_mv]}] != 0}
check "garbled figure" {[catch {$reader eval [list figure "reverse_pct = nan" reverse_pct]}] != 0}
interp delete $reader

# ------------------------------------------------------------------------------
# Garbled netlists fail
# ------------------------------------------------------------------------------

foreach input {widen_unclosed widen_nowidth widen_nomos missing} {
    set status [catch {double [file join $cases $input.spice]}]
    check "$input fails" {$status != 0}
}

finish $work
