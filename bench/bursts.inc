* ==============================================================================
* bursts.inc  Window of whole skip periods in regulation
* ==============================================================================
* Included inside .control with PUMP_EN in pump, the search starting at
* burst_from, and the fixed window fixed_start to fixed_stop. The window
* runs from the first burst start to the last, where the output holds the
* same charge, and the fixed window stands when the bursts are fewer than
* two or less than 0.5 us apart.

let burst_start = fixed_start
let burst_stop = fixed_stop
meas tran burst_start when pump={vdd/2} rise=1 from=$&burst_from
meas tran burst_stop when pump={vdd/2} rise=last from=$&burst_from
if burst_stop - burst_start < 0.5e-6
  let burst_start = fixed_start
  let burst_stop = fixed_stop
end
let bursts_us = 1e6*(burst_stop - burst_start)
