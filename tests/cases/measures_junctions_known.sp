measures test: junction figures, worst in stage 1

* ==============================================================================
* measures_junctions_known.sp  Known junction figures, worst in stage 1
* ==============================================================================
* Stage 1 gives 0.3 V forward bias, 5.0 V gate to body and 5.5 V deep n-well
* to substrate. Stage 2 stays 0.1 V, 1.0 V and 1.0 V below.

.include tests/cases/measures_stages.spice

VIN  in  0 1.8
VOUT out 0 3.6
VSS  vss 0 0
XS1  vss measures_junctions fa_low=1.2 ga_high=6.5 nw_high=5.5
XS2  vss measures_junctions fa_low=1.3 ga_high=5.5 nw_high=4.5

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
