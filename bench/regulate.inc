* ==============================================================================
* regulate.inc  Mean output, ripple and efficiency in regulation
* ==============================================================================
* Included inside .control after window_start and window_stop are set, with
* c_stored the capacitance on VOUT (reservoir and load) and load_a the load.

* output against the IP's own ground, which moves on its bond wire
let vo = v(VOUT) - v(VSSI)
let pump = v(xtop.pump_en) - v(VSSI)
let rail = v(VDD) - v(VSSI)

* Mean output and supply current over whole skip periods, from the first
* burst after the window start to the last one, so that the output
* capacitors hold the same charge at both ends. Over a fixed window that
* charge moves the efficiency by several points. A pump that never skips has
* no burst edges, and the fixed window stands.
let burst_from = window_start
let fixed_start = window_start
let fixed_stop = window_stop - 10e-9
.include bench/bursts.inc
meas tran vout_mean avg vo from=$&burst_start to=$&burst_stop

* Efficiency against everything the IP draws from the board supply. The
* comparator trips anywhere within one cycle's droop, so the energy left on
* the output capacitors at the two ends is counted as delivered.
meas tran isup avg i(VSUP) from=$&burst_start to=$&burst_stop
meas tran vsup avg v(VSUP) from=$&burst_start to=$&burst_stop
meas tran vo_start find vo at=$&burst_start
meas tran vo_stop find vo at=$&burst_stop
let p_stored = 0.5*c_stored*(vo_stop*vo_stop - vo_start*vo_start)/(burst_stop - burst_start)
let efficiency_pct = 100*(vout_mean*load_a + p_stored)/(-isup*vsup)

* settling shown by the two halves of the fixed window
let window_half = (window_start + window_stop)/2
meas tran vh1 avg vo from=$&window_start to=$&window_half
meas tran vh2 avg vo from=$&window_half to=$&window_stop
let drift_mv = 1000*abs(vh2 - vh1)
meas tran vmax max vo from=$&window_start to=$&window_stop
meas tran vmin min vo from=$&window_start to=$&window_stop
let ripple_pp = vmax - vmin
meas tran isup_min min i(VSUP) from=$&window_start to=$&window_stop
let ipeak_ma = -1e3*isup_min

* share of cycles pumped; a pump that cannot hold the load never skips
meas tran pumping avg pump from=$&window_start to=$&window_stop
meas tran vlogic avg rail from=$&window_start to=$&window_stop
let duty_pct = 100*pumping/vlogic
