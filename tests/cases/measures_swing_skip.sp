measures test: pair swing across a skipped cycle

* ==============================================================================
* measures_swing_skip.sp  Pair swing with a skipped cycle in stage 1
* ==============================================================================
* Stage 1 swings 90 % of its plate (GA) but skips the edges at 160 and 210
* ns. There its plate only rings by 0.3 V and the pair nodes by 0.03 V, which
* would read as a 10 % swing. Stage 2 swings 95 % at every edge.

.include tests/cases/measures_stages.spice

.subckt measures_swing_skipped plate gnd
VPL  plate gnd PWL(0 0 10n 0 10.5n 1.8 60n 1.8 60.5n 0 110n 0 110.5n 1.8
+                  170n 1.8 171n 1.5 172n 1.8 220n 1.8 221n 1.5 222n 1.8
+                  260n 1.8 260.5n 0 310n 0 310.5n 1.8 360n 1.8 360.5n 0 400n 0)
VGA  ga  gnd PWL(0 1.8 10n 1.8 10.5n 3.42 60n 3.42 60.5n 1.8 110n 1.8 110.5n 3.42
+                  170n 3.42 171n 3.39 172n 3.42 220n 3.42 221n 3.39 222n 3.42
+                  260n 3.42 260.5n 1.8 310n 1.8 310.5n 3.42 360n 3.42 360.5n 1.8 400n 1.8)
VGB  gb  gnd PWL(0 2.7 10n 2.7 10.5n 1.8 60n 1.8 60.5n 2.7 110n 2.7 110.5n 1.8
+                  260n 1.8 260.5n 2.7 310n 2.7 310.5n 1.8 360n 1.8 360.5n 2.7 400n 2.7)
VHA  ha  gnd PWL(0 2.7 10n 2.7 10.5n 3.6 60n 3.6 60.5n 2.7 110n 2.7 110.5n 3.6
+                  260n 3.6 260.5n 2.7 310n 2.7 310.5n 3.6 360n 3.6 360.5n 2.7 400n 2.7)
VHB  hb  gnd PWL(0 3.6 10n 3.6 10.5n 1.89 60n 1.89 60.5n 3.6 110n 3.6 110.5n 1.89
+                  170n 1.89 171n 1.92 172n 1.89 220n 1.89 221n 1.92 222n 1.89
+                  260n 1.89 260.5n 3.6 310n 3.6 310.5n 1.89 360n 1.89 360.5n 3.6 400n 3.6)
VFA  fa  gnd 2.7
VFB  fb  gnd 2.7
VRA  ra  gnd 2.7
VRB  rb  gnd 2.7
VQA  qa  gnd 2.7
VQB  qb  gnd 2.7
VPW  pw  gnd 1.5
VNW  nw  gnd 3.9
.ends

VSS  vss 0 0
XS1  p1 vss measures_swing_skipped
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
