# ==============================================================================
# widen_test.tcl  Tests of the widen netlist doubling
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
# Garbled netlists fail
# ------------------------------------------------------------------------------

foreach input {widen_unclosed widen_nowidth widen_nomos missing} {
    set status [catch {double [file join $cases $input.spice]}]
    check "$input fails" {$status != 0}
}

finish $work
