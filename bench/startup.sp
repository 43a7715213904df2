* ccp startup bench: whole circuit from VOUT = 0 at 20 uA
* ==============================================================================
* startup.sp  Time from enable to 90% of the final output
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable, trim and load
* ------------------------------------------------------------------------------
VEN  ENS  0 pulse(0 {vdd} 560n 1n 1n 1 2)
VT0  T0S  0 {vdd}
VT1  T1S  0 {vdd}
VT2  T2S  0 0
.include bench/drive.inc
.include netlist/ccp_top.spice
XTOP VDD VSSI CLK EN TR0 TR1 TR2 VREF VOUT READY ccp_top
* the sink starts with enable, so the empty output is not pulled below ground
IL VOUT VSSI pulse(0 20u 560n 1n 1n 1 2)
CL VOUT VSSI 50p

* No initial condition: the operating point is the disabled state, and EN
* stays low for five clocks, which clears the controller.
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(xtop.vmid) v(xtop.pump_en) i(VSUP)
+     v(xtop.xs1.fa) v(xtop.xs1.fb) v(xtop.xs1.ra) v(xtop.xs1.rb) v(xtop.xs1.qa) v(xtop.xs1.qb)
+     v(xtop.xs1.pw) v(xtop.xs1.nw) v(xtop.xs1.ga) v(xtop.xs1.gb) v(xtop.xs1.ha) v(xtop.xs1.hb)
+     v(xtop.xs2.fa) v(xtop.xs2.fb) v(xtop.xs2.ra) v(xtop.xs2.rb) v(xtop.xs2.qa) v(xtop.xs2.qb)
+     v(xtop.xs2.pw) v(xtop.xs2.nw) v(xtop.xs2.ga) v(xtop.xs2.gb) v(xtop.xs2.ha) v(xtop.xs2.hb)
+     v(xtop.xs1.rx) v(xtop.xs1.ry) v(xtop.xs1.rxb) v(xtop.xs1.ryb)
+     v(xtop.xs2.rx) v(xtop.xs2.ry) v(xtop.xs2.rxb) v(xtop.xs2.ryb)
+     v(xtop.ck1a) v(xtop.ck1b) v(xtop.ck2a) v(xtop.ck2b) v(xtop.xdiv.tap3) v(EN) v(READY)
* Maximum step from a convergence run at ss_cold: 1 ns moved t90 by 1 ns, the
* pair swing by 0.01 points and the junction bias by 1.5 mV against 0.5 ns
.tran 1n 8u

.control
run

let run_stop = 8e-6
let v_regulating = 3.88
set first = xtop.vmid
set stages = ( xtop.xs1 xtop.xs2 )
set ins = ( VDD xtop.vmid )
set outs = ( xtop.vmid VOUT )
set gnd = VSSI
set plates_a = ( xtop.ck1a xtop.ck2a )
set plates_b = ( xtop.ck1b xtop.ck2b )
set mims = ( VOUT VSSI VOUT xtop.xdiv.tap3 xtop.xdiv.tap3 VSSI )
.include bench/startup.inc

print vfinal
print t90_us
print swing_min_pct
print vmid_low_us
print vgate_max_v
print vmid_min
print ready_us
print drift_mv
print duty_pct
print fwd_max_v
print mim_max_v

* start-up curves for the datasheet
let vmid = v(xtop.vmid) - v(VSSI)
let ready = v(READY) - v(VSSI)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vo vmid ready
.endc
.end
