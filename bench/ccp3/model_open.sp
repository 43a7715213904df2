* ccp3 model bench: open loop at iload_open with the divider on code 3
* ==============================================================================
* model_open.sp  Open-loop output of the ccp3 transistors, divider in place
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
XB3A P1 CK3A VDD VSSI ccp_clkbuf
XB3B P2 CK3B VDD VSSI ccp_clkbuf

XS1 VDD VDD V1   V1   VDD V1   VDD V1   CK1A CK1B CLK VDD VSSI ccp_stage
XS2 V1  V1  V2   V2   V1  V2   V1  V2   CK2A CK2B CLK VDD VSSI ccp_stage
XS3 V2  V2  VOUT VOUT V2  VOUT V2  VOUT CK3A CK3B CLK VDD VSSI ccp_stage

* ------------------------------------------------------------------------------
* Output, divider and load
* ------------------------------------------------------------------------------
* At 20 uA the open-loop output would pass every rating, so the load is the
* corner's iload_open, which holds VOUT near 5.3 V. The string loads the
* output and holds the reservoir's MID in every real use, so it is in the
* match.
XCO  VOUT HALF VSSI ccp3_cout
XDIV VOUT HALF TAP VSSI VSSI VSSI VDD VSSI VSSI VSSI VSSI VDD VSSI ccp3_divider
CW1  V1   VSSI 50f
CW2  V2   VSSI 50f
CWO  VOUT VSSI 80f
IL   VOUT VSSI {iload_open}
CL   VOUT VSSI 50p

* Started near the open-loop levels, wells on their rails. The output settles
* with a time constant of some 2.3 us at tt, so the run is 9 us long.
.ic v(V1)={(5.3 + 2*vdd)/3} v(V2)={(2*5.3 + vdd)/3} v(VOUT)=5.3 v(HALF)=2.65
+   v(xs1.pw)={(5.3 + 2*vdd)/3 - vdd} v(xs1.nw)={2*vdd}
+   v(xs2.pw)={(2*5.3 + vdd)/3 - vdd} v(xs2.nw)={(5.3 + 2*vdd)/3 + vdd}
+   v(xs3.pw)={5.3 - vdd} v(xs3.nw)={(2*5.3 + vdd)/3 + vdd}
.save v(V1) v(V2) v(VOUT) v(HALF) v(VSSI)
* Maximum step from a convergence run at tt: 1 ns moved vout_open by 0.7 mV
* against 0.2 ns
.tran 1n 9u

.control
run

* ------------------------------------------------------------------------------
* Open-loop output over the last microsecond
* ------------------------------------------------------------------------------
let vo = v(VOUT) - v(VSSI)
let vm = v(V1) - v(VSSI)
set open_from = "8u"
set open_half = "8.5u"
set open_to = "9u"
.include bench/model_open.inc

let v2_open = -1
let vn = v(V2) - v(VSSI)
meas tran v2_open avg vn from=$open_from to=$open_to
if v2_open <= 0
  echo "ERROR: no average of V2, figures withheld"
  quit 1
end
print vout_open vmid_open v2_open drift_mv
.endc
.end
