measures test: swing, stage 2 plate on an unknown node

* ==============================================================================
* measures_swing_badplate.sp  Pair swing with an unknown plate node
* ==============================================================================
* The plate of stage 2 names a node that the circuit does not have.

.include tests/cases/measures_stages.spice

VSS  vss 0 0
XS1  p1 vss measures_swing ga_swing=1.62 gb_swing=0.9 ha_swing=0.9 hb_swing=1.71
XS2  p2 vss measures_swing ga_swing=1.71 gb_swing=0.9 ha_swing=0.9 hb_swing=1.71

.tran 0.1n 400n

.control
run
set stages = ( xs1 xs2 )
set plates = ( p1 px )
let swing_start = 100e-9
let swing_stop = 400e-9
.include bench/gate_swing.inc
print swing_min_pct
.endc
.end
