* ccp trim bench: whole circuit stepped through the eight codes
* ==============================================================================
* trim.sp  Output at each trim code, typical
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable, trim and load
* ------------------------------------------------------------------------------
* Codes 7 down to 0: code 7 for 2.6 us, each later one for 2.2 us. Stepped
* down, the output decays onto each new threshold, so the first burst of a
* code starts where every later one does, with no overshoot from a climb.
* The bits change while CLK is low.
VEN  ENS  0 pulse(0 {vdd} 260n 1n 1n 1 2)
VT0  T0S  0 pwl(0 {vdd} 2.6u {vdd} 2.601u 0 4.8u 0 4.801u {vdd} 7.0u {vdd} 7.001u 0 9.2u 0 9.201u {vdd} 11.4u {vdd} 11.401u 0 13.6u 0 13.601u {vdd} 15.8u {vdd} 15.801u 0)
VT1  T1S  0 pwl(0 {vdd} 4.8u {vdd} 4.801u 0 9.2u 0 9.201u {vdd} 13.6u {vdd} 13.601u 0)
VT2  T2S  0 pwl(0 {vdd} 9.2u {vdd} 9.201u 0)
.include bench/drive.inc
IL VOUT VSSI 20u
CL VOUT VSSI 50p

* just above code 7, wells on their rails
.ic v(VOUT)=4.45 v(xtop.vmid)={vdd+1.2}
+   v(xtop.xs1.pw)=1.2 v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={4.45-vdd} v(xtop.xs2.nw)={2*vdd+1.2}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(EN) v(xtop.pump_en) i(VSUP)
.tran 0.5n 18u

.control
run

* output against the IP's own ground, which moves on its bond wire
let vo = v(VOUT) - v(VSSI)
let pump = v(xtop.pump_en) - v(VSSI)

* Mean output of each code over whole skip periods, from its first burst
* start to its last, so that the output capacitors hold the same charge at
* both ends. A fixed window that cuts a skip period reads up to 25 mV off at
* code 0, where the ripple is largest.
let codes = vector(8)
let short = 0
foreach code 7 6 5 4 3 2 1 0
  let from = 2.6e-6 + (6 - $code)*2.2e-6 + 50e-9
  let to = from + 2.15e-6
  * code 7 from after the burst that enable starts from the typed-in state
  if $code = 7
    let from = 0.6e-6
    let to = 2.6e-6
  end
  let first = -1
  let last = -1
  meas tran first when pump={vdd/2} rise=1 from=$&from to=$&to
  meas tran last when pump={vdd/2} rise=last from=$&from to=$&to
  if (first < 0) | (last - first < 0.3e-6)
    let short = short + 1
  else
    meas tran vcode avg vo from=$&first to=$&last
    let codes[$code] = vcode
  end
end
if short > 0
  echo "ERROR: $&short codes without a whole skip period, figures withheld"
  quit 1
end
let steps = codes[1,7] - codes[0,6]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let vout_code0 = codes[0]
let vout_code1 = codes[1]
let vout_code2 = codes[2]
let vout_code3 = codes[3]
let vout_code4 = codes[4]
let vout_code5 = codes[5]
let vout_code6 = codes[6]
let vout_code7 = codes[7]

print vout_code0
print vout_code1
print vout_code2
print vout_code3
print vout_code4
print vout_code5
print vout_code6
print vout_code7
print step_min
print step_max

* staircase for the datasheet
set wr_singlescale
set wr_vecnames
wrdata trim.dat vo
.endc
.end
