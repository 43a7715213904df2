# ==============================================================================
# constraint.sdc  Timing of ccp_ctrl inside the pump
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port groups
# ------------------------------------------------------------------------------

# Ports without a rule of their own take the register rule, so that a port
# added to ccp_ctrl is timed as a clocked signal from the start.
set async_inputs      [get_ports en]
set comparator_inputs [get_ports cmp]
set gating_outputs    [get_ports pump_en]

set named [list en cmp pump_en]
set clocked_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_full_name $port] ni $named} {
        lappend clocked_inputs $port
    }
}
set clocked_outputs {}
foreach port [all_outputs] {
    if {[get_full_name $port] ni $named} {
        lappend clocked_outputs $port
    }
}

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

# The analog blocks load each output with a few gates and a short wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set outside [at_mean_arrival clk]

# CMP comes from the clocked comparator, which decides within 10 ns of the
# rising edge. TRIM and other static inputs settle within half a period.
set_input_delay {*}$outside -max 10.0 $comparator_inputs
set_input_delay {*}$outside -min 0.0  $comparator_inputs
set_input_delay {*}$outside -max [expr {$period / 2}] $clocked_inputs
set_input_delay {*}$outside -min 0.0 $clocked_inputs

# EN is asynchronous and only clears the first synchroniser flop. Its release
# is resolved by the second flop, so only a bound on the wire is kept.
set_input_delay {*}$outside 0.0 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# PUMP_EN leaves the skip latch, which is transparent while CLK is high. The
# gating switch takes it at the falling edge, with 1 ns kept for its own setup.
set_output_delay {*}$outside -clock_fall -max 1.0 $gating_outputs
set_output_delay {*}$outside -clock_fall -min 0.0 $gating_outputs

# SEL and other registered outputs leave half a period for the divider tap to
# settle before the comparator samples it.
set_output_delay {*}$outside -max [expr {$period / 2}] $clocked_outputs
set_output_delay {*}$outside -min 0.0 $clocked_outputs
