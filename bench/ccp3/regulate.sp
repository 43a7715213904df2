* ccp3 regulate bench: whole circuit at 20 uA into 50 pF, code 3
* ==============================================================================
* regulate.sp  Regulation, ripple, efficiency and MIM voltage of ccp3
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable, trim and load
* ------------------------------------------------------------------------------
VEN  ENS  0 pulse(0 {vdd} 260n 1n 1n 1 2)
.param code=3
VT0  T0S  0 {vdd*(code - 2*floor(code/2))}
VT1  T1S  0 {vdd*(floor(code/2) - 2*floor(code/4))}
VT2  T2S  0 {vdd*floor(code/4)}
.include bench/drive.inc
.include netlist/ccp3_top.spice
XTOP VDD VSSI CLK EN TR0 TR1 TR2 VREF VOUT READY ccp3_top
.param iload=20u
.csparam load_a={iload}
IL VOUT VSSI {iload}
CL VOUT VSSI 50p

* Start below the code's threshold by more than the ripple, with each stage
* near its share of the gain and the wells on their rails
.param vstart={4.96 + 0.08*(code - 3)}
.ic v(VOUT)={vstart} v(xtop.v1)={(vstart + 2*vdd)/3} v(xtop.v2)={(2*vstart + vdd)/3}
+   v(xtop.half)={vstart/2}
+   v(xtop.xs1.pw)={(vstart + 2*vdd)/3 - vdd} v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={(2*vstart + vdd)/3 - vdd} v(xtop.xs2.nw)={(vstart + 2*vdd)/3 + vdd}
+   v(xtop.xs3.pw)={vstart - vdd} v(xtop.xs3.nw)={(2*vstart + vdd)/3 + vdd}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(xtop.v1) v(xtop.v2) v(xtop.half) v(xtop.pump_en) i(VSUP)
+     v(xtop.ck1a) v(xtop.ck1b) v(xtop.ck2a) v(xtop.ck2b) v(xtop.ck3a) v(xtop.ck3b) v(xtop.xdiv.tap3)
+     v(xtop.xs1.fa) v(xtop.xs1.fb) v(xtop.xs1.ra) v(xtop.xs1.rb) v(xtop.xs1.qa) v(xtop.xs1.qb)
+     v(xtop.xs1.pw) v(xtop.xs1.nw) v(xtop.xs1.ga) v(xtop.xs1.gb) v(xtop.xs1.ha) v(xtop.xs1.hb)
+     v(xtop.xs1.rx) v(xtop.xs1.ry) v(xtop.xs1.rxb) v(xtop.xs1.ryb)
+     v(xtop.xs2.fa) v(xtop.xs2.fb) v(xtop.xs2.ra) v(xtop.xs2.rb) v(xtop.xs2.qa) v(xtop.xs2.qb)
+     v(xtop.xs2.pw) v(xtop.xs2.nw) v(xtop.xs2.ga) v(xtop.xs2.gb) v(xtop.xs2.ha) v(xtop.xs2.hb)
+     v(xtop.xs2.rx) v(xtop.xs2.ry) v(xtop.xs2.rxb) v(xtop.xs2.ryb)
+     v(xtop.xs3.fa) v(xtop.xs3.fb) v(xtop.xs3.ra) v(xtop.xs3.rb) v(xtop.xs3.qa) v(xtop.xs3.qb)
+     v(xtop.xs3.pw) v(xtop.xs3.nw) v(xtop.xs3.ga) v(xtop.xs3.gb) v(xtop.xs3.ha) v(xtop.xs3.hb)
+     v(xtop.xs3.rx) v(xtop.xs3.ry) v(xtop.xs3.rxb) v(xtop.xs3.ryb)
* Maximum step from convergence runs at tt and ff_hot (code 3 and 7): 1 ns
* moved vout_mean and the peak by 0.2 mV, efficiency by 0.03 points and the
* junction bias by 2.4 mV against 0.5 ns
.tran 1n 3.4u

.control
run

* whole skip periods from 1.2 us, after the start from near regulation
let window_start = 1.2e-6
let window_stop = 3.4e-6
let c_stored = 112.5e-12
.include bench/regulate.inc

* largest junction forward bias in the three stages
set stages = ( xtop.xs1 xtop.xs2 xtop.xs3 )
set ins = ( VDD xtop.v1 xtop.v2 )
set outs = ( xtop.v1 xtop.v2 VOUT )
set gnd = VSSI
.include bench/junctions.inc

* largest voltage across a MIM: stages, divider compensation, both halves
* of the reservoir
set plates_a = ( xtop.ck1a xtop.ck2a xtop.ck3a )
set plates_b = ( xtop.ck1b xtop.ck2b xtop.ck3b )
set mims = ( VOUT xtop.xdiv.tap3 xtop.xdiv.tap3 VSSI VOUT xtop.half xtop.half VSSI )
.include bench/mim.inc

meas tran v2_mean avg v(xtop.v2) from=$&burst_start to=$&burst_stop

let vout_peak = vmax
print vout_mean
print vout_peak
print ripple_pp
print efficiency_pct
print drift_mv
print ipeak_ma
print duty_pct
print bursts_us
print fwd_max_v
print mim_max_v
print v2_mean

* ripple curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata regulate.dat vo
.endc
.end
