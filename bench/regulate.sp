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
IL VOUT VSSI 20u
CL VOUT VSSI 50p

* Start just below regulation, so a pump that cannot hold 20 uA never reads high.
.ic v(VOUT)=3.90 v(xtop.vmid)={vdd+1.05}
+   v(xtop.xs1.pw)=1.05 v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={3.90-vdd} v(xtop.xs2.nw)={2*vdd+1.05}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(xtop.vmid) v(xtop.pump_en) i(VSUP)
+     v(xtop.xs1.fa) v(xtop.xs1.fb) v(xtop.xs1.ra) v(xtop.xs1.rb) v(xtop.xs1.qa) v(xtop.xs1.qb)
+     v(xtop.xs1.pw) v(xtop.xs1.nw)
+     v(xtop.xs2.fa) v(xtop.xs2.fb) v(xtop.xs2.ra) v(xtop.xs2.rb) v(xtop.xs2.qa) v(xtop.xs2.qb)
+     v(xtop.xs2.pw) v(xtop.xs2.nw)
* Maximum step from a convergence run at tt: 0.5 ns moved vout_mean by 0.1 mV
* and efficiency by 0.03 points against 0.1 ns, and took a third of the time.
.tran 0.5n 4.5u

.control
run

* output against the IP's own ground, which moves on its bond wire
let vo = v(VOUT) - v(VSSI)

* regulated output over a settled window, in two halves
meas tran vout_mean avg vo from=1.5u to=4.5u
meas tran vh1 avg vo from=1.5u to=3u
meas tran vh2 avg vo from=3u to=4.5u
let drift_mv = 1000*abs(vh2 - vh1)
meas tran vmax max vo from=1.5u to=4.5u
meas tran vmin min vo from=1.5u to=4.5u
let ripple_pp = vmax - vmin

* efficiency against everything the IP draws from the board supply
meas tran isup avg i(VSUP) from=1.5u to=4.5u
meas tran vsup avg v(VSUP) from=1.5u to=4.5u
let efficiency_pct = 100*vout_mean*20e-6/(-isup*vsup)
meas tran isup_min min i(VSUP) from=1.5u to=4.5u
let ipeak_ma = -1e3*isup_min

* share of cycles pumped; a pump that cannot hold the load never skips
let pump = v(xtop.pump_en) - v(VSSI)
let rail = v(VDD) - v(VSSI)
meas tran pumping avg pump from=1.5u to=4.5u
meas tran vlogic avg rail from=1.5u to=4.5u
let duty_pct = 100*pumping/vlogic

* largest junction forward bias in both stages
let window_start = 1.5e-6
let window_stop = 4.5e-6
set st1 = xtop.xs1
set in1 = VDD
set out1 = xtop.vmid
set st2 = xtop.xs2
set in2 = xtop.vmid
set out2 = VOUT
.include bench/junctions.inc

print vout_mean
print ripple_pp
print efficiency_pct
print drift_mv
print ipeak_ma
print duty_pct
print fwd_max_v
.endc
.end
