* ==============================================================================
* ccp3_cout.spice  62.5 pF series reservoir of the 5.0 V pump
* ==============================================================================

* VOUT reaches 5.4 V at code 7, past the 5.0 V to which the kit's MIM model is
* valid, so the reservoir is two 125 pF capacitors in series, cap_mim_m3_1
* under cap_mim_m3_2 in one footprint. The divider holds their shared plate
* (MID) at half of VOUT for DC, and each sees at most 2.8 V. Units are
* 28.4 um squares (1.63 pF at tt), within the kit's 30 um generator limit.

.subckt ccp3_cout VOUT MID VSS
* lower, met3 to capm on VSS
XCL MID  VSS sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4 m=77
* upper, met4 to capm2 on VOUT
XCU VOUT MID sky130_fd_pr__cap_mim_m3_2 w=28.4 l=28.4 m=77
.ends ccp3_cout
