# ==============================================================================
# pictures_test.tcl  Tests of the layout picture script
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
set script [file join $root scripts layout_png.py]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set work [work_folder pictures_test]

# Exit status of the script, with its messages kept out of the test output
proc picture {gds png} {
    global python script
    return [catch {exec $python $script $gds $png 2>@1}]
}

# PNG width and height from the IHDR chunk
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG" || [binary scan $header x16IuIu width height] != 2} {
        return {0 0}
    }
    return [list $width $height]
}

# ------------------------------------------------------------------------------
# Bad inputs fail and write nothing
# ------------------------------------------------------------------------------

foreach input {missing pictures_garbled pictures_empty} {
    set png [file join $work $input.png]
    set status [picture [file join $cases $input.gds] $png]
    check "$input fails"          {$status != 0}
    check "$input writes no file" {![file exists $png]}
}

# ------------------------------------------------------------------------------
# Drawn cell gives a picture
# ------------------------------------------------------------------------------

set png [file join $work ccp_clkbuf.png]
set status [picture [file join $root build layout ccp_clkbuf.gds] $png]
check "ccp_clkbuf succeeds" {$status == 0}
check "ccp_clkbuf written"  {[file exists $png]}
if {[file exists $png]} {
    lassign [png_size $png] width height
    check "long side"   {max($width, $height) == 600}
    check "portrait"    {$height > $width && $width > 300}
    check "file size"   {[file size $png] > 2000 && [file size $png] < 150000}
}

finish $work
