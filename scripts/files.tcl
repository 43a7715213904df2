# ==============================================================================
# files.tcl  Whole-file reading and writing for the project's scripts
# ==============================================================================

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}
