* ccp3 pump bench: clock path and three stages open loop near 5.3 V
* ==============================================================================
* pump.sp  Open-loop ccp3 pump with switch ammeters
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
* Clock path
* ------------------------------------------------------------------------------
XGEN CLK PEN P1 P2 VDD VSSI ccp_clkgen
XB1A P1 CK1A VDD VSSI ccp_clkbuf
XB1B P2 CK1B VDD VSSI ccp_clkbuf
XB2A P2 CK2A VDD VSSI ccp_clkbuf
XB2B P1 CK2B VDD VSSI ccp_clkbuf
XB3A P1 CK3A VDD VSSI ccp_clkbuf
XB3B P2 CK3B VDD VSSI ccp_clkbuf

* ------------------------------------------------------------------------------
* Stages with ammeters
* ------------------------------------------------------------------------------
* each ammeter reads positive in the forward direction; the replicas take
* IN and OUT on their own pins, with their own ammeters
VI1A VDD I1A 0
VI1B VDD I1B 0
VR1I VDD R1I 0
VR1O R1O V1  0
XS1  I1A I1B O1A O1B R1I R1O VDD V1 CK1A CK1B CLK VDD VSSI ccp_stage
VO1A O1A V1  0
VO1B O1B V1  0
VI2A V1  I2A 0
VI2B V1  I2B 0
VR2I V1  R2I 0
VR2O R2O V2  0
XS2  I2A I2B O2A O2B R2I R2O V1  V2 CK2A CK2B CLK VDD VSSI ccp_stage
VO2A O2A V2  0
VO2B O2B V2  0
VI3A V2  I3A 0
VI3B V2  I3B 0
VR3I V2  R3I 0
VR3O R3O VOUT 0
XS3  I3A I3B O3A O3B R3I R3O V2  VOUT CK3A CK3B CLK VDD VSSI ccp_stage
VO3A O3A VOUT 0
VO3B O3B VOUT 0

* ------------------------------------------------------------------------------
* Output, divider and load
* ------------------------------------------------------------------------------
* At 20 uA the open-loop output nears 7.5 V at ff_hot, past every rating, so
* the load at each corner (iload_open, a corner parameter) is the one that
* holds VOUT near 5.3 V. The string holds the reservoir's mid-plate.
XCO  VOUT HALF VSSI ccp3_cout
XDIV VOUT HALF TAP VSSI VSSI VSSI VDD VSSI VSSI VSSI VSSI VDD VSSI ccp3_divider
CW1  V1   VSSI 50f
CW2  V2   VSSI 50f
CWO  VOUT VSSI 80f
IL   VOUT VSSI {iload_open}
CL   VOUT VSSI 50p

* Started near the open-loop levels, wells on their rails
.ic v(V1)={(5.3 + 2*vdd)/3} v(V2)={(2*5.3 + vdd)/3} v(VOUT)=5.3 v(HALF)=2.65
+   v(xs1.pw)={(5.3 + 2*vdd)/3 - vdd} v(xs1.nw)={2*vdd}
+   v(xs2.pw)={(2*5.3 + vdd)/3 - vdd} v(xs2.nw)={(5.3 + 2*vdd)/3 + vdd}
+   v(xs3.pw)={5.3 - vdd} v(xs3.nw)={(2*5.3 + vdd)/3 + vdd}
.save v(V1) v(V2) v(VOUT) v(HALF) v(VDD) v(VSSI) v(I1A) v(O1A) v(I2A) v(O2A) v(I3A) v(O3A)
+     v(CK1A) v(CK1B) v(CK2A) v(CK2B) v(CK3A) v(CK3B) v(xdiv.tap3) i(VSUP)
+     i(VI1A) i(VI1B) i(VO1A) i(VO1B) i(VI2A) i(VI2B) i(VO2A) i(VO2B) i(VI3A) i(VI3B) i(VO3A) i(VO3B)
+     i(VR1I) i(VR1O) i(VR2I) i(VR2O) i(VR3I) i(VR3O)
+     v(xs1.fa) v(xs1.fb) v(xs1.ra) v(xs1.rb) v(xs1.qa) v(xs1.qb) v(xs1.pw) v(xs1.nw)
+     v(xs1.ga) v(xs1.gb) v(xs1.ha) v(xs1.hb) v(xs1.rx) v(xs1.ry) v(xs1.rxb) v(xs1.ryb)
+     v(xs2.fa) v(xs2.fb) v(xs2.ra) v(xs2.rb) v(xs2.qa) v(xs2.qb) v(xs2.pw) v(xs2.nw)
+     v(xs2.ga) v(xs2.gb) v(xs2.ha) v(xs2.hb) v(xs2.rx) v(xs2.ry) v(xs2.rxb) v(xs2.ryb)
+     v(xs3.fa) v(xs3.fb) v(xs3.ra) v(xs3.rb) v(xs3.qa) v(xs3.qb) v(xs3.pw) v(xs3.nw)
+     v(xs3.ga) v(xs3.gb) v(xs3.ha) v(xs3.hb) v(xs3.rx) v(xs3.ry) v(xs3.rxb) v(xs3.ryb)
.tran 0.05n 5u

.control
run

let window_start = 4e-6
let window_stop = 5e-6
set switches = ( VI1A VI1B VO1A VO1B VI2A VI2B VO2A VO2B VI3A VI3B VO3A VO3B )
set stage_numbers = ( 1 2 3 )
set rising = ( CK1A CK2B CK3A )
set falling = ( CK1B CK2A CK3B )
set stages = ( xs1 xs2 xs3 )
set ins = ( I1A I2A I3A )
set outs = ( O1A O2A O3A )
set gnd = VSSI
set plates_a = ( CK1A CK2A CK3A )
set plates_b = ( CK1B CK2B CK3B )
set mims = ( VOUT xdiv.tap3 xdiv.tap3 VSSI VOUT HALF HALF VSSI )
.include bench/pump.inc

print vout_open drift_mv reverse_pct crossing_ns edge_min_ns edge_max_ns
print swing_min_pct drive_min_pct ipeak_ma idd_ua vrail_min vgate_max_v vjunction_max_v fwd_max_v well_pct mim_max_v
.endc
.end
