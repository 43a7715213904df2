# ==============================================================================
# spice.tcl  Bench decks run by the project's command benches
# ==============================================================================

set spice_root [file dirname [file dirname [file normalize [info script]]]]

# One ngspice thread in folder, and a link there to the benches. Includes
# within includes are found through the link, because ngspice lowercases a
# sourcepath and misses a root with capitals in it.
proc spice_folder {folder} {
    global spice_root
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset norefvalue"
    set link [file join $folder bench]
    if {[catch {file lstat $link stat}]} {
        file link -symbolic $link [file join $spice_root bench]
    }
}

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
    spice_folder $env(SIGNOFF_DIR)
    set log [file join $env(SIGNOFF_DIR) $name.log]
    if {[catch {exec sh -c {cd "$1" && ngspice -b "$2"} sh $env(SIGNOFF_DIR) $path >& $log}]} {
        error "ngspice failed on $name, see $log"
    }
    return [read_file $log]
}
