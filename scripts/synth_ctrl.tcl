# =============================================================================
# synth_ctrl.tcl  Map ccp_ctrl to sky130_fd_sc_hd cells
# =============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set kit       $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty   $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $kit/spice/sky130_fd_sc_hd.spice

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp

file mkdir build

# Low-power and probe cells carry extra supply pins (KAPWR, VPWRIN) that the
# block does not route, so they are kept out of the mapping.
set dont_use {}
foreach pattern {*lpflow* *probe* *clkdlybuf* *dlygate* *dlymetal*} {
  lappend dont_use -dont_use $pattern
}

# -----------------------------------------------------------------------------
# Elaborate
# -----------------------------------------------------------------------------

# The pump_en latch is intended
yosys logger -nowarn {Latch inferred for signal .*pump_en}

yosys read_liberty -lib $liberty
# The plain Verilog frontend is used because read_slang turns the cleared
# pump_en latch into a dlxtp with gate logic, where this one gives an $adlatch
# that maps to dlrtp.
yosys read_verilog -sv rtl/ccp_ctrl.sv
yosys hierarchy -check -top ccp_ctrl
yosys synth -top ccp_ctrl -flatten

# -----------------------------------------------------------------------------
# Map to kit cells
# -----------------------------------------------------------------------------

yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*
yosys check -assert -mapped
yosys stat -liberty $liberty

# -----------------------------------------------------------------------------
# Write views
# -----------------------------------------------------------------------------

yosys write_verilog -noattr -noexpr -nohex -nodec build/ccp_ctrl.v
yosys write_json build/ccp_ctrl.json

exec tclsh [file join $root scripts ctrl_spice.tcl] \
  build/ccp_ctrl.json $kit_spice build/ccp_ctrl.spice >@ stdout 2>@ stderr
