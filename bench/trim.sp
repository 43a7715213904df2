* ccp trim bench: whole circuit stepped through the eight codes
* ==============================================================================
* trim.sp  Output at each trim code, typical
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable, trim and load
* ------------------------------------------------------------------------------
.include bench/trim_codes.inc
.include bench/drive.inc
.include netlist/ccp_top.spice
XTOP VDD VSSI CLK EN TR0 TR1 TR2 VREF VOUT READY ccp_top
IL VOUT VSSI 20u
CL VOUT VSSI 50p
.csparam half_rail={vdd/2}

* just above code 7, wells on their rails
.ic v(VOUT)=4.45 v(xtop.vmid)={vdd+1.2}
+   v(xtop.xs1.pw)=1.2 v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={4.45-vdd} v(xtop.xs2.nw)={2*vdd+1.2}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(EN) v(xtop.pump_en) i(VSUP)
* Maximum step from a convergence run at tt: 1 ns moved every code's mean by
* 0.2 mV or less against 0.5 ns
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
