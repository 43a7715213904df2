* ccp trim bench: whole circuit stepped through the eight codes
* ==============================================================================
* trim.sp  Output at each trim code, typical
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable, trim and load
* ------------------------------------------------------------------------------
* codes 0 to 7, each held 1.6 us from 0.3 us; the bits change while CLK is low
VEN  ENS  0 pulse(0 {vdd} 260n 1n 1n 1 2)
VT0  T0S  0 pwl(0 0 1.9u 0 1.901u {vdd} 3.5u {vdd} 3.501u 0 5.1u 0 5.101u {vdd} 6.7u {vdd} 6.701u 0 8.3u 0 8.301u {vdd} 9.9u {vdd} 9.901u 0 11.5u 0 11.501u {vdd})
VT1  T1S  0 pwl(0 0 3.5u 0 3.501u {vdd} 6.7u {vdd} 6.701u 0 9.9u 0 9.901u {vdd})
VT2  T2S  0 pwl(0 0 6.7u 0 6.701u {vdd})
.include bench/drive.inc
IL VOUT VSSI 20u
CL VOUT VSSI 50p

.ic v(VOUT)=3.60 v(xtop.vmid)={vdd+0.9}
+   v(xtop.xs1.pw)=0.9 v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={3.60-vdd} v(xtop.xs2.nw)={2*vdd+0.9}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(EN) v(xtop.pump_en) i(VSUP)
.tran 0.5n 13.1u

.control
run

* output against the IP's own ground, which moves on its bond wire
let vo = v(VOUT) - v(VSSI)

* mean output over the last 1 us of each code
let codes = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let start = 0.9e-6 + $code*1.6e-6
  let stop = start + 1e-6
  meas tran vcode avg vo from=$&start to=$&stop
  let codes[$code] = vcode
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
