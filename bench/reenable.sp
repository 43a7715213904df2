* ccp reenable bench: disable, discharge and re-enable at 20 uA
* ==============================================================================
* reenable.sp  Recovery after a disable that lets the output decay
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* the IP draws from VDD alone, the bench buffers from VDRV
VSUP VSUP 0 {vdd}
RSUP VSUP VDD 1
VDRV VDRV 0 {vdd}

VCLK CLKS 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
* enabled at 0.26 us, disabled from 2 us to 5 us, both edges while CLK is low
VEN  ENS  0 pwl(0 0 260n 0 261n {vdd} 2u {vdd} 2.001u 0 5u 0 5.001u {vdd})
VT0  T0S  0 {vdd}
VT1  T1S  0 {vdd}
VT2  T2S  0 0
XBC  CLKS 0 0 VDRV VDRV CLK  sky130_fd_sc_hd__buf_2
XBE  ENS  0 0 VDRV VDRV EN   sky130_fd_sc_hd__buf_2
XB0  T0S  0 0 VDRV VDRV TR0  sky130_fd_sc_hd__buf_2
XB1  T1S  0 0 VDRV VDRV TR1  sky130_fd_sc_hd__buf_2
XB2  T2S  0 0 VDRV VDRV TR2  sky130_fd_sc_hd__buf_2
VREFS REFS 0 1.2
RREF  REFS VREF 10k

* ------------------------------------------------------------------------------
* Device and load
* ------------------------------------------------------------------------------
.include build/ccp_ctrl.spice
.include netlist/ccp_top.spice
XTOP VDD 0 CLK EN TR0 TR1 TR2 VREF VOUT ccp_top
IL VOUT 0 20u
CL VOUT 0 50p

.ic v(VOUT)=4.0 v(xtop.vmid)={vdd+1.05}
+   v(xtop.xs1.pw)={vdd} v(xtop.xs1.nw)={vdd+1.05} v(xtop.xs2.pw)={vdd+1.05} v(xtop.xs2.nw)=4.0
.tran 0.1n 8.5u

.control
run

* output left when enable returns
meas tran vout_low find v(VOUT) at=5u

* The tap stays selected while disabled, so the first synchronised cycle
* after enable must already pump.
meas tran ten when v(EN)={vdd/2} rise=2
meas tran tpump when v(xtop.pump_en)={vdd/2} rise=1 from=5u
let reenable_delay_ns = 1e9*(tpump - ten)

* back in regulation
meas tran vout_after avg v(VOUT) from=7u to=8.5u

print vout_low
print reenable_delay_ns
print vout_after
.endc
.end
