* ==============================================================================
* ccp_cout.spice  65 pF output reservoir
* ==============================================================================

* 40 MIM units of 28.4 um, the flying capacitors' unit, in a 5 x 8 array with
* the top plate on VOUT. The kit's generator draws no unit larger than 30 um.
.subckt ccp_cout VOUT VSS
XC VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4 m=40
.ends ccp_cout
