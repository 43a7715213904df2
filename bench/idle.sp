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

* Started above the threshold (3.975 V) by more than the droop before enable
* (11 mV), so that the first burst starts where every later one does
.ic v(VOUT)=3.99 v(xtop.vmid)={vdd+1.05}
+   v(xtop.xs1.pw)=1.05 v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={3.99-vdd} v(xtop.xs2.nw)={2*vdd+1.05}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(EN) v(xtop.pump_en) i(VSUP)
.tran 0.5n 8u

.control
run

* output against the IP's own ground, which moves on its bond wire
let vo = v(VOUT) - v(VSSI)

* Supply current over whole skip periods, from the start of the first burst
* to the start of the last. A burst starts at the first clock edge after the
* output has drooped below the threshold, which at no load is within 8 mV of
* the threshold every time, so the output holds the same charge at both ends.
* A skip period lasts about 5 us here; a run with fewer than two bursts falls
* back to the fixed window from 1.5 us.
let pump = v(xtop.pump_en) - v(VSSI)
let burst_start = 1.5e-6
let burst_stop = 7.99e-6
meas tran burst_start when pump={vdd/2} rise=1 from=0.3u
meas tran burst_stop when pump={vdd/2} rise=last from=0.3u
if burst_stop - burst_start < 0.5e-6
  let burst_start = 1.5e-6
  let burst_stop = 7.99e-6
end
meas tran vo_start find vo at=$&burst_start
meas tran vo_stop find vo at=$&burst_stop
let bursts_us = 1e6*(burst_stop - burst_start)
meas tran isup avg i(VSUP) from=$&burst_start to=$&burst_stop
let iq_ua = -1e6*isup
meas tran vout_idle avg vo from=$&burst_start to=$&burst_stop
meas tran vmax max vo from=$&burst_start to=$&burst_stop
meas tran vmin min vo from=$&burst_start to=$&burst_stop
let ripple_idle = vmax - vmin

print iq_ua
print vout_idle
print ripple_idle
print bursts_us
print vo_start
print vo_stop
.endc
.end
