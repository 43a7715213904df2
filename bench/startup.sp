* ccp startup bench: whole circuit from VOUT = 0 at 20 uA
* ==============================================================================
* startup.sp  Time from enable to 90% of the final output
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable, trim and load
* ------------------------------------------------------------------------------
VEN  ENS  0 pulse(0 {vdd} 560n 1n 1n 1 2)
VT0  T0S  0 {vdd}
VT1  T1S  0 {vdd}
VT2  T2S  0 0
.include bench/drive.inc
* the sink starts with enable, so the empty output is not pulled below ground
IL VOUT VSSI pulse(0 20u 560n 1n 1n 1 2)
CL VOUT VSSI 50p

* No initial condition: the operating point is the disabled state, and EN
* stays low for five clocks, which clears the controller.
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(xtop.vmid) v(xtop.pump_en) i(VSUP)
+     v(xtop.xs1.fa) v(xtop.xs1.fb) v(xtop.xs1.ra) v(xtop.xs1.rb) v(xtop.xs1.qa) v(xtop.xs1.qb)
+     v(xtop.xs1.pw) v(xtop.xs1.nw)
+     v(xtop.xs2.fa) v(xtop.xs2.fb) v(xtop.xs2.ra) v(xtop.xs2.rb) v(xtop.xs2.qa) v(xtop.xs2.qb)
+     v(xtop.xs2.pw) v(xtop.xs2.nw)
+     v(EN) v(READY)
.tran 0.5n 11u

.control
run

* output against the IP's own ground, which moves on its bond wire
let vo = v(VOUT) - v(VSSI)

* final value over the last 1.5 us, in two halves
meas tran vfinal avg vo from=9.5u to=11u
meas tran vh1 avg vo from=9.5u to=10.25u
meas tran vh2 avg vo from=10.25u to=11u
let drift_mv = 1000*abs(vh2 - vh1)
let pump = v(xtop.pump_en) - v(VSSI)
let rail = v(VDD) - v(VSSI)
meas tran pumping avg pump from=9.5u to=11u
meas tran vlogic avg rail from=9.5u to=11u
let duty_pct = 100*pumping/vlogic

* A pump that has not reached regulation by the end has no final value, so
* the whole run from enable is reported and the row fails.
meas tran ten when v(EN)={vdd/2} rise=1
let v90 = 0.9*vfinal
meas tran t90 when vo=v90 rise=1
let t90_us = 1e6*(t90 - ten)
meas tran vmid_min min v(xtop.vmid) from=600n to=11u

* READY at the end of the first skipped cycle; a run that never skips reports
* the whole run, as t90 does
let ready_max = 0
meas tran ready_max max v(READY) from=600n to=11u
let ready_us = 1e6*(11e-6 - ten)
if ready_max > vlogic/2
  meas tran tready when v(READY)={vdd/2} rise=1
  let ready_us = 1e6*(tready - ten)
end
if vfinal < 3.88
  echo "startup: output $&vfinal V at the end of the run, not regulating"
  let t90_us = 1e6*(11e-6 - ten)
end

* largest junction forward bias in both stages
let window_start = 0.5e-6
let window_stop = 11e-6
set st1 = xtop.xs1
set in1 = VDD
set out1 = xtop.vmid
set st2 = xtop.xs2
set in2 = xtop.vmid
set out2 = VOUT
.include bench/junctions.inc

print vfinal
print t90_us
print vmid_min
print ready_us
print drift_mv
print duty_pct
print fwd_max_v

* start-up curves for the datasheet
let vmid = v(xtop.vmid) - v(VSSI)
let ready = v(READY) - v(VSSI)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vo vmid ready
.endc
.end
