* ccp regulate bench: whole circuit at 20 uA into 50 pF, default code
* ==============================================================================
* regulate.sp  Regulation, ripple and efficiency
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable, trim and load
* ------------------------------------------------------------------------------
VEN  ENS  0 pulse(0 {vdd} 260n 1n 1n 1 2)
VT0  T0S  0 {vdd}
VT1  T1S  0 {vdd}
VT2  T2S  0 0
.include bench/drive.inc
.include netlist/ccp_top.spice
XTOP VDD VSSI CLK EN TR0 TR1 TR2 VREF VOUT READY ccp_top
.param iload=20u
.csparam load_a={iload}
IL VOUT VSSI {iload}
CL VOUT VSSI 50p

* Start below regulation by more than the ripple, so that a pump that cannot
* hold 20 uA never reads high, and close enough to settle within 1 us.
.ic v(VOUT)=3.97 v(xtop.vmid)={vdd+1.05}
+   v(xtop.xs1.pw)=1.05 v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={3.97-vdd} v(xtop.xs2.nw)={2*vdd+1.05}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(xtop.vmid) v(xtop.pump_en) i(VSUP)
+     v(xtop.xs1.fa) v(xtop.xs1.fb) v(xtop.xs1.ra) v(xtop.xs1.rb) v(xtop.xs1.qa) v(xtop.xs1.qb)
+     v(xtop.xs1.pw) v(xtop.xs1.nw) v(xtop.xs1.ga) v(xtop.xs1.gb) v(xtop.xs1.ha) v(xtop.xs1.hb)
+     v(xtop.xs2.fa) v(xtop.xs2.fb) v(xtop.xs2.ra) v(xtop.xs2.rb) v(xtop.xs2.qa) v(xtop.xs2.qb)
+     v(xtop.xs2.pw) v(xtop.xs2.nw) v(xtop.xs2.ga) v(xtop.xs2.gb) v(xtop.xs2.ha) v(xtop.xs2.hb)
+     v(xtop.xs1.rx) v(xtop.xs1.ry) v(xtop.xs1.rxb) v(xtop.xs1.ryb)
+     v(xtop.xs2.rx) v(xtop.xs2.ry) v(xtop.xs2.rxb) v(xtop.xs2.ryb)
+     v(xtop.ck1a) v(xtop.ck1b) v(xtop.ck2a) v(xtop.ck2b) v(xtop.xdiv.tap3)
* Maximum step from convergence runs at tt and ff_hot: 1 ns moved vout_mean by
* 0.1 mV, ripple by 0.1 mV, efficiency by 0.03 points and the junction bias by
* 1.5 mV against 0.5 ns, and took two thirds of the time (0.5 ns had moved
* them by as little against 0.1 ns).
.tran 1n 2.8u

.control
run

* whole skip periods from 1 us, after the start from near regulation
let window_start = 1.0e-6
let window_stop = 2.8e-6
let c_stored = 112.5e-12
.include bench/regulate.inc

* largest junction forward bias in both stages
set stages = ( xtop.xs1 xtop.xs2 )
set ins = ( VDD xtop.vmid )
set outs = ( xtop.vmid VOUT )
set gnd = VSSI
.include bench/junctions.inc

* largest voltage across a MIM: stages, divider compensation, reservoir
set plates_a = ( xtop.ck1a xtop.ck2a )
set plates_b = ( xtop.ck1b xtop.ck2b )
set mims = ( VOUT VSSI VOUT xtop.xdiv.tap3 xtop.xdiv.tap3 VSSI )
.include bench/mim.inc

print vout_mean
print ripple_pp
print efficiency_pct
print drift_mv
print ipeak_ma
print duty_pct
print bursts_us
print fwd_max_v
print mim_max_v

* ripple curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata regulate.dat vo
.endc
.end
