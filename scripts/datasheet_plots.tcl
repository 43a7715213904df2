# ==============================================================================
# datasheet_plots.tcl  Datasheet curves from the make datasheet runs
# ==============================================================================
#
#   tclsh scripts/datasheet_plots.tcl RUNS LOAD_RECORD OUT [ccp|ccp3]
#
# RUNS holds the folders that make datasheet writes for one top cell,
# LOAD_RECORD is the model's load table, OUT receives the PNGs. ccp3 has the
# start-up and load curves alone, named datasheet_ccp3_*.png.

source [file join [file dirname [info script]] files.tcl]

lassign $argv runs record out design
if {$design eq ""} {
    set design ccp
}
if {$out eq "" || $design ni {ccp ccp3}} {
    puts stderr "usage: datasheet_plots.tcl RUNS LOAD_RECORD OUT \[ccp|ccp3\]"
    exit 2
}

# Axes and traces of each top cell
set designs {
    ccp  {prefix ""      nodes {VMID}   startup_x 7.5  startup_y {-0.2 4.8}
          load_y {3.8 4.2} load_y2 {0 70}}
    ccp3 {prefix "ccp3_" nodes {V1 V2}  startup_x 6.5  startup_y {-0.2 5.8}
          load_y {4.8 5.2} load_y2 {0 80}}
}
set shape [dict get $designs $design]

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path] || [file size $path] == 0} {
        fail "missing $path"
    }
    return $path
}

# ------------------------------------------------------------------------------
# Gnuplot
# ------------------------------------------------------------------------------

set style {
set terminal pngcairo size 640,360 font "DejaVu Sans,10"
set grid lc rgb "#dddddd"
set key top left box opaque
set border lw 1
}

proc plot {name body} {
    global style out
    global shape
    set png [file join $out datasheet_[dict get $shape prefix]$name.png]
    set script "$style\nset output '$png'\n$body\n"
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot failed on $name: $message"
    }
    puts "wrote $png"
}

# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

# Start-up, typical corner, time from enable (560 ns)
set data [need [file join $runs curves spec startup tt startup.dat]]
set traces "'$data' every ::1 using ((\$1-560e-9)*1e6):2 with lines lw 2 title 'VOUT'"
set column 3
foreach node [dict get $shape nodes] {
    append traces ", \\\n     '' every ::1 using ((\$1-560e-9)*1e6):$column with lines lw 2 title '$node'"
    incr column
}
append traces ", \\\n     '' every ::1 using ((\$1-560e-9)*1e6):$column with lines lw 1 title 'READY'"
lassign [dict get $shape startup_y] low high
plot startup "
set xlabel 'Time from EN (us)'
set ylabel 'V'
set xrange \[-0.6:[dict get $shape startup_x]\]
set yrange \[$low:$high\]
set key bottom right box opaque
plot $traces
"

if {$design eq "ccp"} {
    # Ripple in regulation, typical corner, 20 uA, after the deck's settling
    set data [need [file join $runs curves spec regulate tt regulate.dat]]
    plot ripple "
    set xlabel 'Time (us)'
    set ylabel 'VOUT (V)'
    set xrange \[1.0:2.8\]
    set key off
    plot '$data' every ::1 using (\$1*1e6):2 with lines lw 1.5
    "

    # VOUT stepped through the codes, typical corner, 20 uA
    set data [need [file join $runs curves spec trim tt trim.dat]]
    plot trim "
    set xlabel 'Time (us)'
    set ylabel 'VOUT (V)'
    set yrange \[3.5:4.6\]
    set key off
    set label 'code 7' at 0.3,4.54
    set label 'code 0' at 15.8,3.55
    plot '$data' every ::1 using (\$1*1e6):2 with lines lw 1
    "
}

# ------------------------------------------------------------------------------
# Load points
# ------------------------------------------------------------------------------

proc printed {text name path} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in $path"
    }
    return $value
}

# The load of a run is the last iload that its deck sets
proc run_load {deck} {
    set loads [regexp -all -inline -line {^\.param\s+iload\s*=\s*(\S+)} [read_file $deck]]
    if {[llength $loads] == 0} {
        fail "no iload in $deck"
    }
    set value [string tolower [lindex $loads end]]
    if {![regexp {^([0-9.eE+-]+)u$} $value -> microamps]} {
        fail "iload not in uA in $deck: $value"
    }
    return $microamps
}

set rows {}
# the runs at the default code alone; ccp3 also runs its regulate deck at code 7
set logs [glob -nocomplain [file join $runs load spec regulate tt_iload_* run.log]]
lappend logs [file join $runs curves spec regulate tt run.log]
foreach log $logs {
    set text [read_file [need $log]]
    set load [run_load [need [file join [file dirname $log] run.sp]]]
    lappend rows [list $load [printed $text vout_mean $log] [printed $text efficiency_pct $log]]
}
if {[llength $rows] < 3} {
    fail "fewer than three transistor load points"
}
set points [file join $runs load_points.txt]
set lines {}
foreach row [lsort -real -index 0 $rows] {
    lappend lines [join $row " "]
}
write_file $points [join $lines \n]

# Typical-corner rows of the model's load record
set lines {}
foreach line [split [read_file [need $record]] \n] {
    if {[lindex $line 0] eq "tt"} {
        lappend lines "[lindex $line 1] [lindex $line 2] [lindex $line 6]"
    }
}
if {[llength $lines] < 5} {
    fail "no typical rows in $record"
}
set model [file join $runs model_load.txt]
write_file $model [join $lines \n]

# Load curve of the model with the transistor points
plot load "
set xlabel 'Load current (uA)'
set ylabel 'VOUT (V)'
set y2label 'Efficiency (%)'
set yrange \[[join [dict get $shape load_y] :]\]
set y2range \[[join [dict get $shape load_y2] :]\]
set ytics nomirror
set y2tics
set key bottom right box opaque
plot '$model' using 1:2 with lines lw 2 title 'VOUT, model', \\
     '$model' using 1:3 axes x1y2 with lines lw 2 dt 2 title 'efficiency, model', \\
     '$points' using 1:2 with points pt 7 ps 1.2 title 'VOUT, transistors', \\
     '$points' using 1:3 axes x1y2 with points pt 5 ps 1.2 title 'efficiency, transistors'
"
