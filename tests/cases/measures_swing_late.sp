measures test: swing window after the run

* ==============================================================================
* measures_swing_late.sp  Pair swing window with no data
* ==============================================================================
* The window starts after the 400 ns run ends, so there is nothing to read.

.include tests/cases/measures_stages.spice

VSS  vss 0 0
XS1  p1 vss measures_swing ga_swing=1.62 gb_swing=0.9 ha_swing=0.9 hb_swing=1.71
XS2  p2 vss measures_swing ga_swing=1.71 gb_swing=0.9 ha_swing=0.9 hb_swing=1.71

.tran 0.1n 400n

.control
run
set stages = ( xs1 xs2 )
set plates = ( p1 p2 )
let swing_start = 500e-9
let swing_stop = 800e-9
.include bench/gate_swing.inc
print swing_min_pct
.endc
.end
