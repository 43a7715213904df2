measures test: pair swing, worst in stage 2

* ==============================================================================
* measures_swing_second.sp  Known pair swing, worst in stage 2
* ==============================================================================
* Stage 1 swings 95 % of its plate, stage 2 90 % (HB). The free node of the G
* pair is GB, and that of the H pair is HA in stage 1 and HB in stage 2.

.include tests/cases/measures_stages.spice

VSS  vss 0 0
XS1  p1 vss measures_swing ga_swing=0.9 gb_swing=1.71 ha_swing=1.71 hb_swing=0.9
XS2  p2 vss measures_swing ga_swing=0.9 gb_swing=1.71 ha_swing=0.9 hb_swing=1.62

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
