# ==============================================================================
# measures_test.tcl  Tests of the bench measures
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root scripts files.tcl]
source [file join $root scripts spice.tcl]
set work [work_folder measures_test]

# The decks run in the scratch folder, so their includes are made absolute
proc simulate {name} {
    global root cases work
    set channel [open [file join $cases $name.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend body $line
    }

    set channel [open [file join $work $name.sp] w]
    puts $channel [join $body \n]
    close $channel
    spice_folder $work

    set log [file join $work $name.log]
    set status [catch {exec sh -c {cd "$1" && ngspice -b "$2"} sh $work $name.sp >& $log}]
    set text ""
    if {[file exists $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    return [list $status $text]
}

proc figure {log name} {
    if {[regexp -line "^$name = (\\S+)\$" $log -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

# A refused run stops on the include's error line, non-zero, with no figure
proc refused {name figures} {
    lassign [simulate $name] status log
    foreach key $figures {
        if {[regexp -line "^$key = " $log]} {
            return 0
        }
    }
    expr {$status != 0 && [regexp -line {^ERROR: .*figures withheld$} $log]}
}

set junction_figures {fwd_max_v vgate_max_v vjunction_max_v}

# ------------------------------------------------------------------------------
# Junctions: known figures, worst in either stage
# ------------------------------------------------------------------------------

foreach {name stage} {measures_junctions_known 1 measures_junctions_second 2} {
    lassign [simulate $name] status log
    check "junctions, worst in stage $stage, run"      {$status == 0}
    check "forward bias, worst in stage $stage"        {[near [figure $log fwd_max_v] 0.3 0.001]}
    check "gate voltage, worst in stage $stage"        {[near [figure $log vgate_max_v] 5.0 0.001]}
    check "junction voltage, worst in stage $stage"    {[near [figure $log vjunction_max_v] 5.5 0.001]}
}

# ------------------------------------------------------------------------------
# Junctions: missing nodes and empty windows are refused
# ------------------------------------------------------------------------------

check "junctions, stage 1 without HB, refused"        {[refused measures_junctions_nohb_first $junction_figures]}
check "junctions, stage 2 without HB, refused"        {[refused measures_junctions_nohb_second $junction_figures]}
check "junctions, unknown input node, refused"        {[refused measures_junctions_badin $junction_figures]}
check "junctions, window after the run, refused"      {[refused measures_junctions_late $junction_figures]}

# ------------------------------------------------------------------------------
# Pair swing: known figure, worst in either stage, skipped cycle
# ------------------------------------------------------------------------------

foreach {name stage} {measures_swing_known 1 measures_swing_second 2} {
    lassign [simulate $name] status log
    check "swing, worst in stage $stage, run"  {$status == 0}
    check "swing, worst in stage $stage"       {[near [figure $log swing_min_pct] 90 0.1]}
}

lassign [simulate measures_swing_skip] status log
check "swing, skipped cycle, run"          {$status == 0}
check "swing, skipped cycle passed over"   {[near [figure $log swing_min_pct] 90 0.1]}

# ------------------------------------------------------------------------------
# Pair swing: missing nodes and empty windows are refused
# ------------------------------------------------------------------------------

check "swing, stage 1 without HB, refused"      {[refused measures_swing_nohb_first swing_min_pct]}
check "swing, stage 2 without HB, refused"      {[refused measures_swing_nohb_second swing_min_pct]}
check "swing, unknown plate node, refused"      {[refused measures_swing_badplate swing_min_pct]}
check "swing, window after the run, refused"    {[refused measures_swing_late swing_min_pct]}
check "swing, window past the run, refused"      {[refused measures_swing_overrun swing_min_pct]}

# ------------------------------------------------------------------------------
# Gate drive: known figure, worst in either stage
# ------------------------------------------------------------------------------

foreach {name stage} {measures_drive_known 1 measures_drive_second 2} {
    lassign [simulate $name] status log
    check "drive, worst in stage $stage, run"  {$status == 0}
    check "drive, worst in stage $stage"       {[near [figure $log drive_min_pct] 90 0.1]}
}

# ------------------------------------------------------------------------------
# Gate drive: missing nodes and empty windows are refused
# ------------------------------------------------------------------------------

check "drive, stage 1 without HB, refused"         {[refused measures_drive_nohb_first drive_min_pct]}
check "drive, no VDD node, refused"                {[refused measures_drive_nosupply drive_min_pct]}
check "drive, stage 2 without HB, refused"         {[refused measures_drive_nohb_second drive_min_pct]}
check "drive, unknown input node, refused"         {[refused measures_drive_badin drive_min_pct]}
check "drive, window after the run, refused"       {[refused measures_drive_late drive_min_pct]}

# ------------------------------------------------------------------------------
# Trim code means: known levels, extreme steps at either end
# ------------------------------------------------------------------------------

set trim_figures {vout_code0 vout_code1 vout_code7 step_min step_max}

lassign [simulate measures_trim_known] status log
check "trim, known levels, run"             {$status == 0}
check "trim, code 0 over whole periods"     {[near [figure $log vout_code0] 3.74 0.001]}
check "trim, code 1 over whole periods"     {[near [figure $log vout_code1] 3.83 0.001]}
check "trim, code 7 over whole periods"     {[near [figure $log vout_code7] 4.46 0.001]}
check "trim, smallest step at code 0"       {[near [figure $log step_min] 0.09 0.001]}
check "trim, largest step at code 1"        {[near [figure $log step_max] 0.12 0.001]}

lassign [simulate measures_trim_reversed] status log
check "trim, reversed steps, run"           {$status == 0}
check "trim, smallest step at code 6"       {[near [figure $log step_min] 0.09 0.001]}
check "trim, largest step at code 5"        {[near [figure $log step_max] 0.12 0.001]}

# ------------------------------------------------------------------------------
# Trim code means: short windows and a missing PUMP_EN are refused
# ------------------------------------------------------------------------------

check "trim, code without a skip period, refused" {[refused measures_trim_short $trim_figures]}
check "trim, no PUMP_EN, refused"                 {[refused measures_trim_nopump $trim_figures]}

# ------------------------------------------------------------------------------
# MIM voltage: known worst in either stage or elsewhere, bad inputs refused
# ------------------------------------------------------------------------------

lassign [simulate measures_mim_known] status log
check "mim, worst in stage 2, run"          {$status == 0}
check "mim, 4.7 V below the plate"          {[near [figure $log mim_max_v] 4.7 0.01]}

lassign [simulate measures_mim_first] status log
check "mim, worst in stage 1, run"          {$status == 0}
check "mim, 4.7 V in stage 1"               {[near [figure $log mim_max_v] 4.7 0.01]}

lassign [simulate measures_mim_other] status log
check "mim, worst outside the stages, run"  {$status == 0}
check "mim, 4.2 V on the listed pair"       {[near [figure $log mim_max_v] 4.2 0.01]}

check "mim, stage without RX, refused"      {[refused measures_mim_norx mim_max_v]}
check "mim, window after the run, refused"  {[refused measures_mim_late mim_max_v]}
check "mim, odd node list, refused"         {[refused measures_mim_odd mim_max_v]}

# ------------------------------------------------------------------------------
# Capacitance: known value, other loads and runs refused
# ------------------------------------------------------------------------------

lassign [simulate measures_cap_known] status log
check "capacitance, known, run"                     {$status == 0}
check "capacitance, 47.5 pF"                        {[near [figure $log c_pf] 47.5 0.05]}

check "capacitance, inductive load, refused"        {[refused measures_cap_inductive c_pf]}
check "capacitance, unknown source, refused"        {[refused measures_cap_nosource c_pf]}
check "capacitance, three frequencies, refused"     {[refused measures_cap_sweep c_pf]}
check "capacitance, other frequency, refused"       {[refused measures_cap_otherfreq c_pf]}

# ------------------------------------------------------------------------------
# Divider: known thresholds, slowest code either side, bad runs refused
# ------------------------------------------------------------------------------

set divider_figures {vth_c0_v vth_c3_v vth_c7_v tau_ns istring_ua}

foreach {name code} {measures_divider_known 2 measures_divider_late 6} {
    lassign [simulate $name] status log
    check "divider, slowest code $code, run"         {$status == 0}
    check "divider, code 0 at 3.6 V"                 {[near [figure $log vth_c0_v] 3.6 0.001]}
    check "divider, code 3 at 3.9 V"                 {[near [figure $log vth_c3_v] 3.9 0.001]}
    check "divider, code 7 at 4.3 V"                 {[near [figure $log vth_c7_v] 4.3 0.001]}
    check "divider, 20 ns tap at code $code"         {[near [figure $log tau_ns] 20.5 1.0]}
    check "divider, 4 uA string"                     {[near [figure $log istring_ua] 4.0 0.01]}
}

check "divider, no TAP node, refused"              {[refused measures_divider_notap $divider_figures]}
check "divider, run too short, refused"            {[refused measures_divider_short $divider_figures]}

finish $work
