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
* Maximum step from a convergence run at tt: 0.5 ns moved vout_mean by 0.1 mV
* and efficiency by 0.03 points against 0.1 ns, and took a third of the time.
.tran 0.5n 2.8u

.control
run

* output against the IP's own ground, which moves on its bond wire
let vo = v(VOUT) - v(VSSI)

* Mean output and supply current over whole skip periods, from the first
* burst after 1.0 us to the last one, so that the output capacitors hold the
* same charge at both ends. Over a fixed window that charge moves the
* efficiency by several points. A pump that never skips has no burst edges,
* and the fixed window stands.
let pump = v(xtop.pump_en) - v(VSSI)
let rail = v(VDD) - v(VSSI)
let burst_start = 1.0e-6
let burst_stop = 2.79e-6
meas tran burst_start when pump={vdd/2} rise=1 from=1.0u
meas tran burst_stop when pump={vdd/2} rise=last from=1.0u
if burst_stop - burst_start < 0.5e-6
  let burst_start = 1.0e-6
  let burst_stop = 2.79e-6
end
let bursts_us = 1e6*(burst_stop - burst_start)
meas tran vout_mean avg vo from=$&burst_start to=$&burst_stop

* Efficiency against everything the IP draws from the board supply. The
* comparator trips anywhere within one cycle's droop, so the energy left on
* the output capacitors (C_OUT and the load, 112.5 pF) at the two ends is
* counted as delivered.
meas tran isup avg i(VSUP) from=$&burst_start to=$&burst_stop
meas tran vsup avg v(VSUP) from=$&burst_start to=$&burst_stop
meas tran vo_start find vo at=$&burst_start
meas tran vo_stop find vo at=$&burst_stop
let p_stored = 0.5*112.5e-12*(vo_stop*vo_stop - vo_start*vo_start)/(burst_stop - burst_start)
let efficiency_pct = 100*(vout_mean*load_a + p_stored)/(-isup*vsup)

* settling shown by the two halves of the fixed window
meas tran vh1 avg vo from=1.0u to=1.9u
meas tran vh2 avg vo from=1.9u to=2.8u
let drift_mv = 1000*abs(vh2 - vh1)
meas tran vmax max vo from=1.0u to=2.8u
meas tran vmin min vo from=1.0u to=2.8u
let ripple_pp = vmax - vmin
meas tran isup_min min i(VSUP) from=1.0u to=2.8u
let ipeak_ma = -1e3*isup_min

* share of cycles pumped; a pump that cannot hold the load never skips
meas tran pumping avg pump from=1.0u to=2.8u
meas tran vlogic avg rail from=1.0u to=2.8u
let duty_pct = 100*pumping/vlogic

* largest junction forward bias in both stages
let window_start = 1.0e-6
let window_stop = 2.8e-6
set stages = ( xtop.xs1 xtop.xs2 )
set ins = ( VDD xtop.vmid )
set outs = ( xtop.vmid VOUT )
set gnd = VSSI
.include bench/junctions.inc

print vout_mean
print ripple_pp
print efficiency_pct
print drift_mv
print ipeak_ma
print duty_pct
print bursts_us
print fwd_max_v

* ripple curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata regulate.dat vo
.endc
.end
