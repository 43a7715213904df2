* ccp3_cout testbench
* ==============================================================================
* cout.sp  Series reservoir capacitance at the regulated output
* ==============================================================================

* ------------------------------------------------------------------------------
* Output at 5.0 V with a 1 V AC drive
* ------------------------------------------------------------------------------

VOUT  vout_src  0      DC 5.0 AC 1
ROUT  vout_src  vout   1

* The divider holds MID at half of VOUT through the 388 kohm of its two halves
* in parallel
VHALF half_src  0      DC 2.5
RHALF half_src  mid    388k

XDUT  vout mid 0 ccp3_cout

.ac lin 1 1meg 1meg

.control
run
set c_source = vout
let c_freq = 1e6
.include bench/capacitance.inc
print c_pf
.endc

.end
