* ccp model bench: open loop at 20 uA with the divider on code 3
* ==============================================================================
* model_open.sp  Open-loop output of the transistors, divider in place
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
.include bench/supply.inc

VCLK CLKS 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
VEN  ENS  0 {vdd}
XBC  CLKS 0 0 VDRV VDRV CLK  sky130_fd_sc_hd__buf_2
XBE  ENS  0 0 VDRV VDRV PEN  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Clock path and stages
* ------------------------------------------------------------------------------
XGEN CLK PEN P1 P2 VDD VSSI ccp_clkgen
XB1A P1 CK1A VDD VSSI ccp_clkbuf
XB1B P2 CK1B VDD VSSI ccp_clkbuf
XB2A P2 CK2A VDD VSSI ccp_clkbuf
XB2B P1 CK2B VDD VSSI ccp_clkbuf

XS1 VDD  VDD  VMID VMID VDD  VMID VDD  VMID CK1A CK1B CLK VDD VSSI ccp_stage
XS2 VMID VMID VOUT VOUT VMID VOUT VMID VOUT CK2A CK2B CLK VDD VSSI ccp_stage

* ------------------------------------------------------------------------------
* Output, divider and load
* ------------------------------------------------------------------------------
XCO  VOUT VSSI ccp_cout
CWM  VMID VSSI 50f
CWO  VOUT VSSI 80f
* the string loads the output in every real use, so it is in the match
XDIV VOUT TAP VSSI VSSI VSSI VDD VSSI VSSI VSSI VSSI VDD VSSI ccp_divider
IL   VOUT VSSI 20u
CL   VOUT VSSI 50p

* Started near the open-loop levels, wells on their rails
.ic v(VMID)={2*vdd-0.15} v(VOUT)={3*vdd-0.3}
+   v(xs1.pw)={vdd-0.15} v(xs1.nw)={2*vdd} v(xs2.pw)={2*vdd-0.3} v(xs2.nw)={3*vdd-0.15}
.save v(VMID) v(VOUT) v(VSSI)
.tran 0.2n 5u

.control
run

* ------------------------------------------------------------------------------
* Open-loop output over the last microsecond
* ------------------------------------------------------------------------------
let vo = v(VOUT) - v(VSSI)
let vm = v(VMID) - v(VSSI)
set open_from = "4u"
set open_half = "4.5u"
set open_to = "5u"
.include bench/model_open.inc
print vout_open vmid_open drift_mv
.endc
.end
