measures test: Odd list of other capacitor nodes

* ==============================================================================
* measures_mim_odd.sp  Odd list of other capacitor nodes
* ==============================================================================
* The list mims holds three nodes, so the measure must refuse.

.include tests/cases/measures_stages.spice

VPA  pa  0 1.0
VPB  pb  0 1.0
VOUT out 0 PWL(0 3.0 60n 3.0 60.5n 4.2 61.5n 4.2 62n 3.0)
VMID mid 0 1.5
VSS  vss 0 0
XS1  vss measures_mim
XS2  vss measures_mim

.tran 0.1n 100n

.control
run
let window_start = 10e-9
let window_stop = 90e-9
set stages = ( xs1 xs2 )
set plates_a = ( pa pa )
set plates_b = ( pb pb )
set mims = ( out vss mid )
.include bench/mim.inc
print mim_max_v
.endc
.end
