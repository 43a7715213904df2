* ccp3 idle bench: whole circuit in regulation with no load
* ==============================================================================
* idle.sp  No-load supply current of ccp3
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable, trim and load
* ------------------------------------------------------------------------------
VEN  ENS  0 pulse(0 {vdd} 260n 1n 1n 1 2)
VT0  T0S  0 {vdd}
VT1  T1S  0 {vdd}
VT2  T2S  0 0
.include bench/drive.inc
.include netlist/ccp3_top.spice
XTOP VDD VSSI CLK EN TR0 TR1 TR2 VREF VOUT READY ccp3_top
CL VOUT VSSI 50p

* Started above the code 3 threshold (4.976 V) by more than the droop before
* enable, so that the first burst starts where every later one does
.ic v(VOUT)=4.99 v(xtop.v1)={(4.99 + 2*vdd)/3} v(xtop.v2)={(2*4.99 + vdd)/3}
+   v(xtop.half)=2.495
+   v(xtop.xs1.pw)={(4.99 + 2*vdd)/3 - vdd} v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={(2*4.99 + vdd)/3 - vdd} v(xtop.xs2.nw)={(4.99 + 2*vdd)/3 + vdd}
+   v(xtop.xs3.pw)={4.99 - vdd} v(xtop.xs3.nw)={(2*4.99 + vdd)/3 + vdd}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(EN) v(xtop.pump_en) i(VSUP)
* Maximum step as in the ccp idle bench
.tran 1n 8u

.control
run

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
