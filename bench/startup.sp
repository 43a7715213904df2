* ccp startup bench: whole circuit from VOUT = 0 at 20 uA
* ==============================================================================
* startup.sp  Time from enable to 90% of the final output
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable, trim and load
* ------------------------------------------------------------------------------
VEN  ENS  0 pulse(0 {vdd} 260n 1n 1n 1 2)
VT0  T0S  0 {vdd}
VT1  T1S  0 {vdd}
VT2  T2S  0 0
.include bench/drive.inc
* the sink starts with enable, so the empty output is not pulled below ground
IL VOUT VSSI pulse(0 20u 260n 1n 1n 1 2)
CL VOUT VSSI 50p

* No initial condition: the operating point is the settled disabled state.
.save v(VOUT) v(VDD) v(xtop.vmid) v(xtop.pump_en) i(VSUP)
+     v(xtop.xs1.fa) v(xtop.xs1.fb) v(xtop.xs1.ra) v(xtop.xs1.rb) v(xtop.xs1.qa) v(xtop.xs1.qb)
+     v(xtop.xs1.pw) v(xtop.xs1.nw)
+     v(xtop.xs2.fa) v(xtop.xs2.fb) v(xtop.xs2.ra) v(xtop.xs2.rb) v(xtop.xs2.qa) v(xtop.xs2.qb)
+     v(xtop.xs2.pw) v(xtop.xs2.nw)
+     v(EN)
.tran 0.1n 10.5u

.control
run

* final value over the last 1.5 us, in two halves
meas tran vfinal avg v(VOUT) from=9u to=10.5u
meas tran vh1 avg v(VOUT) from=9u to=9.75u
meas tran vh2 avg v(VOUT) from=9.75u to=10.5u
let drift_mv = 1000*abs(vh2 - vh1)
meas tran pumping avg v(xtop.pump_en) from=9u to=10.5u
meas tran vlogic avg v(VDD) from=9u to=10.5u
let duty_pct = 100*pumping/vlogic

* A pump that has not reached regulation by the end has no final value, so
* the whole run from enable is reported and the row fails.
meas tran ten when v(EN)={vdd/2} rise=1
let v90 = 0.9*vfinal
meas tran t90 when v(VOUT)=v90 rise=1
let t90_us = 1e6*(t90 - ten)
meas tran vmid_min min v(xtop.vmid) from=300n to=10.5u
if vfinal < 3.88
  echo "startup: output $&vfinal V at the end of the run, not regulating"
  let t90_us = 1e6*(10.5e-6 - ten)
end

* largest junction forward bias in both stages
let window_start = 0.2e-6
let window_stop = 10.5e-6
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
print drift_mv
print duty_pct
print fwd_max_v
.endc
.end
