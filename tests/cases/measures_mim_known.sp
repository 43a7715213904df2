measures test: Known MIM voltage, worst in stage 2

* ==============================================================================
* measures_mim_known.sp  Known MIM voltage, worst in stage 2
* ==============================================================================
* Stage 1's FA peaks 3.5 V over its plate, stage 2's HB falls 4.7 V below
* its plate, OUT peaks 4.2 V over VSS: the largest is 4.7 V, below zero.

.include tests/cases/measures_stages.spice

VPA  pa  0 1.0
VPB  pb  0 1.0
VOUT out 0 PWL(0 3.0 60n 3.0 60.5n 4.2 61.5n 4.2 62n 3.0)
VMID mid 0 1.5
VSS  vss 0 0
XS1  vss measures_mim fa_high=4.5
XS2  vss measures_mim hb_low=-3.7

.tran 0.1n 100n

.control
run
let window_start = 10e-9
let window_stop = 90e-9
set stages = ( xs1 xs2 )
set plates_a = ( pa pa )
set plates_b = ( pb pb )
set mims = ( out vss out mid )
.include bench/mim.inc
print mim_max_v
.endc
.end
