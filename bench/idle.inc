* ==============================================================================
* idle.inc  Supply current over whole skip periods at no load
* ==============================================================================
* Included inside .control after run, with window_start and window_stop the
* fixed window that a run with fewer than two bursts falls back to.

* output against the IP's own ground, which moves on its bond wire
let vo = v(VOUT) - v(VSSI)

* Supply current over whole skip periods, from the start of the first burst
* to the start of the last. A burst starts at the first clock edge after the
* output has drooped below the threshold, which at no load is within 8 mV of
* the threshold every time, so the output holds the same charge at both ends.
let pump = v(xtop.pump_en) - v(VSSI)
let burst_from = 0.3e-6
let fixed_start = window_start
let fixed_stop = window_stop
.include bench/bursts.inc
meas tran vo_start find vo at=$&burst_start
meas tran vo_stop find vo at=$&burst_stop
meas tran isup avg i(VSUP) from=$&burst_start to=$&burst_stop
let iq_ua = -1e6*isup
meas tran vout_idle avg vo from=$&burst_start to=$&burst_stop
meas tran vmax max vo from=$&burst_start to=$&burst_stop
meas tran vmin min vo from=$&burst_start to=$&burst_stop
let ripple_idle = vmax - vmin
