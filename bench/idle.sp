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
CL VOUT VSSI 50p

.ic v(VOUT)=4.0 v(xtop.vmid)={vdd+1.05}
+   v(xtop.xs1.pw)=1.05 v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={4.0-vdd} v(xtop.xs2.nw)={2*vdd+1.05}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(EN) v(xtop.pump_en) i(VSUP)
.tran 0.1n 8u

.control
run

* output against the IP's own ground, which moves on its bond wire
let vo = v(VOUT) - v(VSSI)

* supply current over several bursts
meas tran isup avg i(VSUP) from=2u to=8u
let iq_ua = -1e6*isup
meas tran vout_idle avg vo from=2u to=8u
meas tran vmax max vo from=2u to=8u
meas tran vmin min vo from=2u to=8u
let ripple_idle = vmax - vmin

print iq_ua
print vout_idle
print ripple_idle
.endc
.end
