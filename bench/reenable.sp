* ccp reenable bench: disable, discharge and re-enable at 20 uA
* ==============================================================================
* reenable.sp  Recovery after a disable that lets the output decay
* ==============================================================================

* ------------------------------------------------------------------------------
* Enable, trim and load
* ------------------------------------------------------------------------------
* enabled at 0.26 us, disabled from 1 us to 4 us, both edges while CLK is low
VEN  ENS  0 pwl(0 0 260n 0 261n {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd})
VT0  T0S  0 {vdd}
VT1  T1S  0 {vdd}
VT2  T2S  0 0
.include bench/drive.inc
.include netlist/ccp_top.spice
XTOP VDD VSSI CLK EN TR0 TR1 TR2 VREF VOUT READY ccp_top
IL VOUT VSSI 20u
CL VOUT VSSI 50p

.ic v(VOUT)=4.0 v(xtop.vmid)={vdd+1.05}
+   v(xtop.xs1.pw)=1.05 v(xtop.xs1.nw)={2*vdd}
+   v(xtop.xs2.pw)={4.0-vdd} v(xtop.xs2.nw)={2*vdd+1.05}
.save v(VOUT) v(VSSI) v(VSUP) v(VDD) v(EN) v(xtop.pump_en) i(VSUP)
* Maximum step from a convergence run at tt: 1 ns moved reenable_delay_ns by
* 0.004 ns and vout_after by 0.2 mV against 0.5 ns
.tran 1n 7.5u

.control
run

* output against the IP's own ground, which moves on its bond wire
let vo = v(VOUT) - v(VSSI)

* output left when enable returns
meas tran vout_low find vo at=4u

* The tap stays selected while disabled, so the first synchronised cycle
* after enable must already pump.
meas tran ten when v(EN)={vdd/2} rise=2
meas tran tpump when v(xtop.pump_en)={vdd/2} rise=1 from=4u
let reenable_delay_ns = 1e9*(tpump - ten)

* back in regulation
meas tran vout_after avg vo from=6u to=7.5u

print vout_low
print reenable_delay_ns
print vout_after
.endc
.end
