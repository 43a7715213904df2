measures test: swing, stage 2 without node HB

* ==============================================================================
* measures_swing_nohb_second.sp  Pair swing with node HB missing in stage 2
* ==============================================================================
* The figure must be withheld.

.include tests/cases/measures_stages.spice

VSS  vss 0 0
XS1  p1 vss measures_swing ga_swing=1.62 gb_swing=0.9 ha_swing=0.9 hb_swing=1.71
XS2  p2 vss measures_swing_nohb ga_swing=1.71 gb_swing=0.9 ha_swing=0.9 hb_swing=1.71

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
