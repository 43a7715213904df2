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
.csparam half_rail={vdd/2}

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

* each code's window, from 50 ns after its change to the next one; code 7
* from after the burst that enable starts from the typed-in state
let code_from = 2.6e-6 + (6 - vector(8))*2.2e-6 + 50e-9
let code_to = code_from + 2.15e-6
let code_from[7] = 0.6e-6
let code_to[7] = 2.6e-6
.include bench/code_means.inc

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
