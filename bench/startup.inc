* ==============================================================================
* startup.inc  Start-up time, READY and first-node figures
* ==============================================================================
* Included inside .control after run, with run_stop the end of the run,
* v_regulating the lowest output that counts as regulating, the first
* stage's output node in first, and the lists of junctions.inc, gate_swing.inc
* and mim.inc. Enable rises at 560 ns.

* output against the IP's own ground, which moves on its bond wire
let vo = v(VOUT) - v(VSSI)

* final value over the last 1.5 us, in two halves
let final_start = run_stop - 1.5e-6
let final_half = run_stop - 0.75e-6
meas tran vfinal avg vo from=$&final_start to=$&run_stop
meas tran vh1 avg vo from=$&final_start to=$&final_half
meas tran vh2 avg vo from=$&final_half to=$&run_stop
let drift_mv = 1000*abs(vh2 - vh1)
let pump = v(xtop.pump_en) - v(VSSI)
let rail = v(VDD) - v(VSSI)
meas tran pumping avg pump from=$&final_start to=$&run_stop
meas tran vlogic avg rail from=$&final_start to=$&run_stop
let duty_pct = 100*pumping/vlogic

* A pump that has not reached regulation by the end has no final value. Its
* t90 is then reported as 1000 us, past any limit, so the row fails however
* short the run is.
meas tran ten when v(EN)={vdd/2} rise=1
let v90 = 0.9*vfinal
meas tran t90 when vo=v90 rise=1
let t90_us = 1e6*(t90 - ten)
meas tran vmid_min min v($first) from=600n to=$&run_stop

* READY at the end of the first skipped cycle; a run that never skips reports
* the whole run from enable
let ready_max = 0
meas tran ready_max max v(READY) from=600n to=$&run_stop
let ready_us = 1e6*(run_stop - ten)
if ready_max > vlogic/2
  meas tran tready when v(READY)={vdd/2} rise=1
  let ready_us = 1e6*(tready - ten)
end
if vfinal < v_regulating
  echo "startup: output $&vfinal V at the end of the run, not regulating"
  let t90_us = 1000
end

* junctions, device voltages and MIM voltages from enable
let window_start = 0.5e-6
let window_stop = run_stop
.include bench/junctions.inc
.include bench/mim.inc

* pair swing from the first plate edge, which follows PUMP_EN by half a clock
let pump_high = 0
meas tran pump_high max pump from=600n to=$&run_stop
if pump_high < vlogic/2
  echo "ERROR: PUMP_EN never rose, figures withheld"
  quit 1
end
meas tran tpump when pump={vdd/2} rise=1 from=600n
set plates = ( $plates_a )
let swing_start = tpump + 45e-9
let swing_stop = run_stop
.include bench/gate_swing.inc

* time the first stage's output spends below VDD after enable
let below = v(VDD) - v($first)
let is_below = (below/(abs(below) + 1e-6) + 1)/2
meas tran tbelow integ is_below from=$&ten to=$&run_stop
let vmid_low_us = 1e6*tbelow
