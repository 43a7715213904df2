* ccp3 trim bench: whole circuit stepped through the eight codes
* ==============================================================================
* trim.sp  Output of ccp3 at each trim code, typical
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable, trim and load
* ------------------------------------------------------------------------------
.include bench/trim_codes.inc
.include bench/drive.inc
.include netlist/ccp3_top.spice
XTOP VDD VSSI CLK EN TR0 TR1 TR2 VREF VOUT READY ccp3_top
IL VOUT VSSI 20u
CL VOUT VSSI 50p
.csparam half_rail={vdd/2}

* just above code 7, wells on their rails
.ic v(VOUT)=5.4 v(xtop.v1)={(5.4 + 2*vdd)/3} v(xtop.v2)={(2*5.4 + vdd)/3}
+   v(xtop.half)=2.7
+   v(xtop.xs1.pw)={(5.4 + 2*vdd)/3 - vdd} v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={(2*5.4 + vdd)/3 - vdd} v(xtop.xs2.nw)={(5.4 + 2*vdd)/3 + vdd}
+   v(xtop.xs3.pw)={5.4 - vdd} v(xtop.xs3.nw)={(2*5.4 + vdd)/3 + vdd}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(EN) v(xtop.pump_en) i(VSUP)
* Maximum step as in the ccp trim bench
.tran 1n 18u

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

print vout_code0 vout_code1 vout_code2 vout_code3 vout_code4 vout_code5 vout_code6 vout_code7
print step_min step_max

* staircase for the datasheet
set wr_singlescale
set wr_vecnames
wrdata trim.dat vo
.endc
.end
