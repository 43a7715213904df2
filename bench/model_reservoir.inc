* ==============================================================================
* model_reservoir.inc  Output reservoir capacitance on a voltage ramp
* ==============================================================================
* Included inside .control after run, with the reservoir on the ramp source
* VCO, rising ramp_rate volts a second over ramp_from to ramp_to, quoted text
* as in model_idle.inc. A measure that fails adds to failures.

let m = 1e30
meas tran m avg i(VCO) from=$ramp_from to=$ramp_to
if m > 1e29
  let failures = failures + 1
end
let cout_pf = -1e12*m/ramp_rate
