# ==============================================================================
# padding.tcl  Placement padding of the tie cell
# ==============================================================================

# conb_1 beside some cells breaks npc.2 of the kit's DRC, so it keeps one free
# site on each side in every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
