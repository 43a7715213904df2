# ==============================================================================
# model.tcl  Pump model fit, match and recorded runs
# ==============================================================================
#
#   tclsh scripts/model.tcl run [ccp3]                    the model bench under signoff
#   tclsh scripts/model.tcl fit LOG [ccp3]                parameters from a stage-bench log
#   tclsh scripts/model.tcl records load|trim|step [ccp3] tables under build/model

source [file join [file dirname [info script]] files.tcl]
source [file join [file dirname [info script]] spice.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set period  100e-9
set packets 6
set levels  {1 2 3}
set c_load  50e-12
set c_wire  80e-15
set vref    1.2

# Stages, decks, open-loop load and folder of each design. The open-loop load
# of ccp3 is the corner's iload_open, from the environment of the bench.
set designs {
    ccp {
        stages      2
        stage_deck  bench/model_stages.sp
        open_deck   bench/model_open.sp
        open_load   20e-6
        folder      build/model
        config      signoff/ccp.toml
    }
    ccp3 {
        stages      3
        stage_deck  bench/ccp3/model_stages.sp
        open_deck   bench/ccp3/model_open.sp
        open_load   SIGNOFF_ILOAD_OPEN
        folder      build/model/ccp3
        config      signoff/ccp3.toml
    }
}

proc design {name key} {
    global designs
    if {![dict exists $designs $name]} {
        error "no design $name: [join [dict keys $designs] " or "]"
    }
    return [dict get $designs $name $key]
}

# ------------------------------------------------------------------------------
# Files and figures
# ------------------------------------------------------------------------------

# Every "name = value" line of a log. A value that is not a number voids the
# whole log, so a garbled figure can never pass as a missing one.
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc figure {found name} {
    if {![dict exists $found $name]} {
        error "figure $name is missing"
    }
    return [dict get $found $name]
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

# Least-squares line through points {x y}, returned as {slope intercept}
proc line_fit {points} {
    set xs {}
    set ys {}
    foreach point $points {
        lappend xs [lindex $point 0]
        lappend ys [lindex $point 1]
    }
    set x_mean [mean $xs]
    set y_mean [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$sxx <= 0.0} {
        error "the levels of the fit do not differ"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$y_mean - $slope * $x_mean}]]
}

# One stage: the packet is C (VIN + A VDD - VOUT) - QREV, fitted on the
# output levels. The measured reverse charge splits the intercept.
proc fit_stage {found stage vin vdd idle} {
    global period packets levels
    set points {}
    set reverse {}
    set extra_in {}
    set extra_supply {}
    foreach level $levels {
        set packet [expr {[figure $found iout${stage}_$level] * $period / 2}]
        set vout [figure $found vout${stage}_$level]
        lappend points [list [expr {$vin - $vout}] $packet]
        lappend reverse [expr {[figure $found qrev${stage}_$level] / $packets}]
        lappend extra_in [expr {([figure $found iin${stage}_$level] \
            - [figure $found iout${stage}_$level]) * $period / 2}]
        lappend extra_supply [expr {([figure $found idrv${stage}_$level] - $idle) \
            * $period / 2 - $packet}]
    }
    lassign [line_fit $points] c intercept
    if {$c <= 0.0} {
        error "stage $stage delivers more as its output rises (slope $c)"
    }
    set qrev [mean $reverse]
    set a [expr {($intercept + $qrev) / ($c * $vdd)}]
    if {$a < 0.5 || $a > 1.1} {
        error "stage $stage gain $a is outside 0.5 to 1.1"
    }

    # largest departure from the line against the largest packet
    set deviation 0.0
    set largest 0.0
    foreach point $points {
        lassign $point x packet
        set deviation [expr {max($deviation, abs($packet - ($c * $x + $intercept)))}]
        set largest [expr {max($largest, abs($packet))}]
    }
    return [dict create a$stage $a c$stage $c qrev$stage $qrev \
        qin$stage [mean $extra_in] qbp$stage [mean $extra_supply] \
        dev$stage [expr {100.0 * $deviation / $largest}]]
}

# A chain of STAGES stages; stage 1 takes VDD, every later one its vin figure
proc fit {found stages} {
    global period levels c_load c_wire vref
    set vdd [figure $found vdd_v]
    set idle_clock [figure $found iclk_idle]

    set params [dict create stages $stages]
    set idle $idle_clock
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set vin [expr {$stage == 1 ? $vdd : [figure $found vin${stage}_v]}]
        set idle_stage [figure $found idrv${stage}_idle]
        set params [dict merge $params [fit_stage $found $stage $vin $vdd $idle_stage]]
        set idle [expr {$idle + $idle_stage}]
    }

    set clock {}
    foreach level $levels {
        lappend clock [expr {([figure $found iclk_$level] - $idle_clock) * $period / 2}]
    }
    dict set params qclk [mean $clock]
    dict set params iidle [expr {$idle + [figure $found icmp]}]
    dict set params ctotal [expr {[figure $found cout_pf] * 1e-12 + $c_load + $c_wire}]
    set string [figure $found istring]
    if {$string <= 0.0} {
        error "no current in the divider string"
    }
    dict set params rdiv [expr {[figure $found vdiv_v] / $string}]

    # Codes out of order are carried into the model, whose trim steps show
    # them; only a ratio that no divider can give stops the fit.
    foreach code {0 1 2 3 4 5 6 7} {
        set ratio [figure $found ratio_$code]
        if {$ratio <= 0.0 || $ratio >= 1.0} {
            error "divider ratio of code $code out of range: $ratio"
        }
        dict set params ratio$code $ratio
    }
    dict set params vref $vref
    dict set params voffset [expr {[figure $found cmp_trip] - $vref}]
    return $params
}

# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

# Printed name, parameter, scale; each stage's rows with N for its number
set printed_stage {
    aN            aN       1
    cN_pf         cN       1e12
    routN_kohm    cN       rout
    qrevN_fc      qrevN    1e15
    qinN_fc       qinN     1e15
    qbpN_fc       qbpN     1e15
    fit_devN_pct  devN     1
}
set printed {
    qclk_fc       qclk     1e15
    iidle_ua      iidle    1e6
    ctotal_pf     ctotal   1e12
    rdiv_mohm     rdiv     1e-6
    ratio_0       ratio0   1
    ratio_1       ratio1   1
    ratio_2       ratio2   1
    ratio_3       ratio3   1
    ratio_4       ratio4   1
    ratio_5       ratio5   1
    ratio_6       ratio6   1
    ratio_7       ratio7   1
    voffset_mv    voffset  1e3
}

# Output resistance of a stage, two packets a period: T / (2 C)
proc print_params {params} {
    global printed printed_stage period
    set rows {}
    for {set stage 1} {$stage <= [dict get $params stages]} {incr stage} {
        lappend rows {*}[string map [list N $stage] $printed_stage]
    }
    foreach {name key scale} [concat $rows $printed] {
        set value [dict get $params $key]
        if {$scale eq "rout"} {
            set value [expr {$period / (2 * $value) / 1e3}]
        } else {
            set value [expr {$value * $scale}]
        }
        puts [format "%s = %.6g" $name $value]
    }
}

# Plusargs of the model, in SI units; the fit quality stays out
proc plusargs {params} {
    set words {}
    dict for {key value} $params {
        if {![string match dev* $key]} {
            lappend words [format "+%s=%.8g" $key $value]
        }
    }
    return [join $words " "]
}

# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

# A stage or open-loop deck on the corner's netlist, as figures
proc spice {name deck} {
    global env
    return [figures [run_deck $name $deck $env(SIGNOFF_NETLIST)]]
}

# Compiles the model with one of its testbenches into FOLDER
proc compile {folder bench extra} {
    global root
    set image [file join $folder [file rootname [file tail $bench]].vvp]
    exec iverilog -g2012 -o $image [file join $root model ccp_pump.sv] \
        {*}$extra [file join $root $bench]
    return $image
}

proc simulate {image args} {
    if {[catch {exec vvp -n $image {*}$args} output]} {
        error "vvp failed on [file tail $image]: $output"
    }
    return $output
}

# The open-loop load: a current, or the environment variable that holds it
proc open_load {design} {
    global env
    set load [design $design open_load]
    if {[string is double -strict $load]} {
        return $load
    }
    if {![info exists env($load)]} {
        error "$load is not set"
    }
    if {![string is double -strict $env($load)] || $env($load) <= 0.0} {
        error "$load is not a load current: $env($load)"
    }
    return $env($load)
}

proc run_bench {design} {
    global env root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set load [open_load $design]

    # Block benches and fit
    set params [fit [spice stages [design $design stage_deck]] [design $design stages]]
    print_params $params
    set arguments [plusargs $params]
    write_file [file join $env(SIGNOFF_DIR) model.args] $arguments
    set folder [file join $root [design $design folder]]
    file mkdir $folder
    write_file [file join $folder $env(SIGNOFF_CORNER).args] $arguments

    # Model, open loop
    set image [compile $env(SIGNOFF_DIR) model/pump_open_tb.sv {}]
    set vdd [format %.6g $env(SIGNOFF_VDD)]
    set output [simulate $image {*}$arguments +vdd=$vdd +iload=$load +tick_ns=1]
    set model [figure [figures $output] vout_model]

    # Transistors, open loop
    set transistor [figure [spice open [design $design open_deck]] vout_open]

    puts "vout_model = $model"
    puts "vout_transistor = $transistor"
    puts [format "error_pct = %.4f" [expr {100.0 * abs($model - $transistor) / $transistor}]]

    # Model, closed loop at every code, 20 uA
    set image [compile $env(SIGNOFF_DIR) model/pump_loop_tb.sv [list [file join $root rtl ccp_ctrl.sv]]]
    set codes {}
    foreach code {0 1 2 3 4 5 6 7} {
        set segment [lindex [loop_run $image [list {*}$arguments +vdd=$vdd +code=$code +load0=20e-6]] 0]
        set value [dict get $segment vout]
        puts [format "vout_code%d = %.6g" $code $value]
        lappend codes $value
    }
    puts [format "step_min = %.6g" [step_extreme $codes min]]
    puts [format "step_max = %.6g" [step_extreme $codes max]]
}

# Smallest or largest rise from one code to the next; a fall is a negative step
proc step_extreme {values which} {
    set steps {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend steps [expr {$high - $low}]
    }
    return [tcl::mathfunc::$which {*}$steps]
}

# ------------------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------------------

set corners {tt ss_cold ff_hot}
set corner_vdd {tt 1.8 ss_cold 1.62 ff_hot 1.98}

proc corner_args {design corner} {
    global root
    set path [file join $root [design $design folder] $corner.args]
    if {![file exists $path]} {
        error "no fitted parameters for $corner: run signoff sim [design $design config] model --corner $corner"
    }
    return [regexp -all -inline {\S+} [read_file $path]]
}

# One closed-loop run; returns the figures of each segment as dicts
proc loop_run {image arguments} {
    set segments {}
    foreach line [split [simulate $image {*}$arguments +tick_ns=1] \n] {
        if {[string match "segment *" $line]} {
            set values [dict create]
            foreach {key value} [lrange $line 2 end] {
                dict set values $key $value
            }
            lappend segments $values
        }
    }
    if {[llength $segments] == 0} {
        error "the loop testbench printed no segment"
    }
    return $segments
}

proc records {kind design} {
    global root corners corner_vdd
    set folder [file join $root [design $design folder]]
    file mkdir $folder
    set image [compile $folder model/pump_loop_tb.sv [list [file join $root rtl ccp_ctrl.sv]]]
    set rows {}
    switch -- $kind {
        load {
            lappend rows [format "%-8s %8s %9s %9s %9s %9s %9s" \
                corner load_ua vout_v ripple_mv duty_pct idd_ua eff_pct]
            foreach corner $corners {
                set arguments [corner_args $design $corner]
                foreach load {0 5 10 15 20 25 30 35 40} {
                    set segment [lindex [loop_run $image [list {*}$arguments \
                        +vdd=[dict get $corner_vdd $corner] +code=3 +load0=${load}e-6]] 0]
                    lappend rows [format "%-8s %8s %9.4f %9.1f %9.1f %9.2f %9.1f" $corner $load \
                        [dict get $segment vout] [dict get $segment ripple_mv] \
                        [dict get $segment duty_pct] [dict get $segment idd_ua] \
                        [dict get $segment eff_pct]]
                }
            }
        }
        trim {
            lappend rows [format "%-8s %6s %5s %9s %9s %9s" corner vdd code vout_v duty_pct regulates]
            foreach corner $corners {
                set arguments [corner_args $design $corner]
                foreach vdd {1.62 1.8 1.98} {
                    foreach code {0 1 2 3 4 5 6 7} {
                        set segment [lindex [loop_run $image [list {*}$arguments \
                            +vdd=$vdd +code=$code +load0=20e-6]] 0]
                        # a loop that pumps nine cycles in ten or more has no headroom left
                        set duty [dict get $segment duty_pct]
                        lappend rows [format "%-8s %6s %5s %9.4f %9.1f %9s" $corner $vdd $code \
                            [dict get $segment vout] $duty [expr {$duty <= 90 ? "yes" : "no"}]]
                    }
                }
            }
        }
        step {
            lappend rows [format "%-8s %8s %9s %9s %9s %9s" corner load_ua vout_v vmin_v vmax_v duty_pct]
            foreach corner $corners {
                set arguments [list {*}[corner_args $design $corner] +vdd=[dict get $corner_vdd $corner] \
                    +code=3 +segments=4 +load0=0 +load1=20e-6 +load2=40e-6 +load3=20e-6]
                foreach segment [loop_run $image $arguments] {
                    lappend rows [format "%-8s %8.0f %9.4f %9.4f %9.4f %9.1f" $corner \
                        [dict get $segment load_ua] [dict get $segment vout] \
                        [dict get $segment vmin] [dict get $segment vmax] \
                        [dict get $segment duty_pct]]
                }
            }
        }
        default {
            error "no record $kind: load, trim or step"
        }
    }
    set table [join $rows \n]
    write_file [file join $folder $kind.txt] $table
    puts $table
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# The design is an optional last word, ccp when left out
proc design_word {index} {
    global argv
    if {[llength $argv] > $index} {
        return [lindex $argv $index]
    }
    return ccp
}

switch -- [lindex $argv 0] {
    run {
        if {[llength $argv] > 2} {
            puts stderr "usage: model.tcl run \[ccp3\]"
            exit 2
        }
        run_bench [design_word 1]
    }
    fit {
        if {[llength $argv] < 2 || [llength $argv] > 3} {
            puts stderr "usage: model.tcl fit LOG \[ccp3\]"
            exit 2
        }
        set params [fit [figures [read_file [lindex $argv 1]]] [design [design_word 2] stages]]
        print_params $params
        puts "plusargs: [plusargs $params]"
    }
    records {
        if {[llength $argv] < 2 || [llength $argv] > 3} {
            puts stderr "usage: model.tcl records load|trim|step \[ccp3\]"
            exit 2
        }
        records [lindex $argv 1] [design_word 2]
    }
    default {
        puts stderr "usage: model.tcl run \[ccp3\] | fit LOG \[ccp3\] | records load|trim|step \[ccp3\]"
        exit 2
    }
}
