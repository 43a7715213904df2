# ==============================================================================
# logic_test.tcl  Tests of the logic bench log reader
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
set script [file join $root scripts logic.tcl]
set work [work_folder logic_test]

proc figure {name input} {
    global script cases
    return [exec tclsh $script figure $name [file join $cases $input]]
}

# ------------------------------------------------------------------------------
# Counts read back
# ------------------------------------------------------------------------------

check "clean failures"   {[figure failures logic_clean.txt] == 0}
check "clean checks"     {[figure checks logic_clean.txt] == 7521}
check "failures counted" {[figure failures logic_failures.txt] == 3}
check "clean reset"      {[figure unknowns reset_clean.txt] == 0}

# ------------------------------------------------------------------------------
# Broken logs fail
# ------------------------------------------------------------------------------

foreach {name input} {
    failures logic_missing.txt
    failures logic_garbled.txt
    unknowns reset_lost.txt
    unknowns logic_clean.txt
    failures missing.txt
} {
    set status [catch {figure $name $input}]
    check "$name of $input fails" {$status != 0}
}

finish $work
