measures test: junction figures, worst in stage 2

* ==============================================================================
* measures_junctions_second.sp  Known junction figures, worst in stage 2
* ==============================================================================
* The stages of the known case, swapped.

.include tests/cases/measures_stages.spice

VIN  in  0 1.8
VOUT out 0 3.6
VSS  vss 0 0
XS1  vss measures_junctions fa_low=1.3 ga_high=5.5 nw_high=4.5
XS2  vss measures_junctions fa_low=1.2 ga_high=6.5 nw_high=5.5

.tran 0.1n 100n

.control
run
let window_start = 10e-9
let window_stop = 90e-9
set stages = ( xs1 xs2 )
set ins = ( in in )
set outs = ( out out )
set gnd = vss
.include bench/junctions.inc
print fwd_max_v vgate_max_v vjunction_max_v
.endc
.end
