# ==============================================================================
# spice.tcl  Bench decks run by the project's command benches
# ==============================================================================

set spice_root [file dirname [file dirname [file normalize [info script]]]]

# Wraps a bench deck in the corner's header, the kit cells and NETLIST, runs
# it in the run folder, and returns its log.
proc run_deck {name deck netlist} {
    global env spice_root
    set body {}
    foreach line [lrange [split [read_file [file join $spice_root $deck]] \n] 1 end] {
        # the deck runs in SIGNOFF_DIR, so its includes must not be relative
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $spice_root $path]"
        }
        lappend body $line
    }
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    write_file $path [join [list "* $name: $deck" ".include $env(SIGNOFF_HEADER)" \
        ".include $kit" ".include $netlist" {*}$body] \n]
    write_file [file join $env(SIGNOFF_DIR) .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset norefvalue"
    # Includes within includes are found through a link to the benches, because
    # ngspice lowercases a sourcepath and misses a root with capitals in it
    set link [file join $env(SIGNOFF_DIR) bench]
    if {[catch {file lstat $link stat}]} {
        file link -symbolic $link [file join $spice_root bench]
    }
    set log [file join $env(SIGNOFF_DIR) $name.log]
    if {[catch {exec sh -c {cd "$1" && ngspice -b "$2"} sh $env(SIGNOFF_DIR) $path >& $log}]} {
        error "ngspice failed on $name, see $log"
    }
    return [read_file $log]
}
