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
+     v(xtop.xs1.pw) v(xtop.xs1.nw) v(xtop.xs1.ga) v(xtop.xs1.gb) v(xtop.xs1.ha) v(xtop.xs1.hb)
+     v(xtop.xs2.fa) v(xtop.xs2.fb) v(xtop.xs2.ra) v(xtop.xs2.rb) v(xtop.xs2.qa) v(xtop.xs2.qb)
+     v(xtop.xs2.pw) v(xtop.xs2.nw) v(xtop.xs2.ga) v(xtop.xs2.gb) v(xtop.xs2.ha) v(xtop.xs2.hb)
+     v(xtop.ck1a) v(xtop.ck2a) v(EN) v(READY)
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
set stages = ( xtop.xs1 xtop.xs2 )
set ins = ( VDD xtop.vmid )
set outs = ( xtop.vmid VOUT )
set gnd = VSSI
.include bench/junctions.inc

* pair swing from the first plate edge, which follows PUMP_EN by half a clock
let pump_high = 0
meas tran pump_high max pump from=600n to=11u
if pump_high < vlogic/2
  echo "ERROR: PUMP_EN never rose, figures withheld"
  quit 1
end
meas tran tpump when pump={vdd/2} rise=1 from=600n
set plates = ( xtop.ck1a xtop.ck2a )
let swing_start = tpump + 45e-9
let swing_stop = 11e-6
.include bench/gate_swing.inc

* time VMID spends below VDD after enable
let below = v(VDD) - v(xtop.vmid)
let is_below = (below/(abs(below) + 1e-6) + 1)/2
meas tran tbelow integ is_below from=$&ten to=11u
let vmid_low_us = 1e6*tbelow

print vfinal
print t90_us
print swing_min_pct
print vmid_low_us
print vgate_max_v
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
