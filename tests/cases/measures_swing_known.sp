measures test: pair swing, worst in stage 1

* ==============================================================================
* measures_swing_known.sp  Known pair swing, worst in stage 1
* ==============================================================================
* Stage 1 swings 90 % of its plate (GA), stage 2 95 %. The free node is GA
* in the G pair and HB in the H pair, and the other node of a pair, read
* alone, gives 50 %.

.include tests/cases/measures_stages.spice

VSS  vss 0 0
XS1  p1 vss measures_swing ga_swing=1.62 gb_swing=0.9 ha_swing=0.9 hb_swing=1.71
XS2  p2 vss measures_swing ga_swing=1.71 gb_swing=0.9 ha_swing=0.9 hb_swing=1.71

.tran 0.1n 400n

.control
run
set stages = ( xs1 xs2 )
set plates = ( p1 p2 )
let swing_start = 100e-9
let swing_stop = 400e-9
.include bench/gate_swing.inc
print swing_min_pct
.endc
.end
