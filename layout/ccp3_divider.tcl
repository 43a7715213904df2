# ==============================================================================
# ccp3_divider.tcl  Layout of the 5.0 V output divider
# ==============================================================================
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccp3_divider.tcl
#
# Drawn from netlist/ccp3_divider.spice by layout/common/divider.tcl, which
# describes the floor plan: the string in one row with a dummy at each end,
# XCT and XCB below it at either end, and ccp_tapsel (read from
# build/layout/ccp_tapsel.gds) under the taps.

source [file join [file dirname [info script]] common divider.tcl]

divider_draw ccp3_divider netlist/ccp3_divider.spice

select top cell
file mkdir build/layout
gds write build/layout/ccp3_divider.gds
quit -noprompt
