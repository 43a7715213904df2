* ccp idle bench: whole circuit in regulation with no load
* ==============================================================================
* idle.sp  No-load supply current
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
CL VOUT VSSI 50p

* Started above the threshold (3.975 V) by more than the droop before enable
* (11 mV), so that the first burst starts where every later one does
.ic v(VOUT)=3.99 v(xtop.vmid)={vdd+1.05}
+   v(xtop.xs1.pw)=1.05 v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={3.99-vdd} v(xtop.xs2.nw)={2*vdd+1.05}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(EN) v(xtop.pump_en) i(VSUP)
* Maximum step from a convergence run at ff_hot: 1 ns moved iq by 1 nA
* against 0.5 ns
.tran 1n 8u

.control
run

* A skip period lasts about 5 us here; a run with fewer than two bursts falls
* back to the fixed window from 1.5 us.
let window_start = 1.5e-6
let window_stop = 7.99e-6
.include bench/idle.inc

print iq_ua
print vout_idle
print ripple_idle
print bursts_us
print vo_start
print vo_stop
.endc
.end
