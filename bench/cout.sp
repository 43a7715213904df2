* ccp_cout testbench
* ==============================================================================
* cout.sp  Reservoir capacitance at the regulated output
* ==============================================================================

* ------------------------------------------------------------------------------
* Output at 4.0 V with a 1 V AC drive
* ------------------------------------------------------------------------------

VOUT  vout_src  0      DC 4.0 AC 1
ROUT  vout_src  vout   1

XDUT  vout 0 ccp_cout

.ac lin 1 1meg 1meg

.control
run
set c_source = vout
let c_freq = 1e6
.include bench/capacitance.inc
print c_pf
.endc

.end
