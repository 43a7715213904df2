* ==============================================================================
* ccp_cout.spice  62.5 pF output reservoir
* ==============================================================================

.subckt ccp_cout VOUT VSS
* 20 x 3.13 pF MIM units, top plate on VOUT. 62.5 pF rather than 50 pF holds
* the ripple at ff_hot with the 9.75 pF flying capacitors.
XC1  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC2  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC3  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC4  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC5  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC6  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC7  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC8  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC9  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC17 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC18 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC19 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
XC20 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=39.4 l=39.4
.ends ccp_cout
