* ccp pump bench: clock path and both stages open loop at 20 uA
* ==============================================================================
* pump.sp  Open-loop pump with switch ammeters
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

* ------------------------------------------------------------------------------
* Stages with ammeters
* ------------------------------------------------------------------------------
* each ammeter reads positive in the forward direction; the replicas take
* IN and OUT on their own pins, with their own ammeters
VI1A VDD  I1A  0
VI1B VDD  I1B  0
VR1I VDD  R1I  0
VR1O R1O  VMID 0
XS1  I1A I1B O1A O1B R1I  R1O  VDD  VMID CK1A CK1B CLK VDD VSSI ccp_stage
VO1A O1A VMID 0
VO1B O1B VMID 0
VI2A VMID I2A  0
VI2B VMID I2B  0
VR2I VMID R2I  0
VR2O R2O  VOUT 0
XS2  I2A I2B O2A O2B R2I  R2O  VMID VOUT CK2A CK2B CLK VDD VSSI ccp_stage
VO2A O2A VOUT 0
VO2B O2B VOUT 0

* ------------------------------------------------------------------------------
* Output and load
* ------------------------------------------------------------------------------
XCO VOUT VSSI ccp_cout
CWM VMID VSSI 50f
CWO VOUT VSSI 80f
IL  VOUT VSSI 20u
CL  VOUT VSSI 50p

* Started near the open-loop levels, wells on their rails
.ic v(VMID)={2*vdd-0.15} v(VOUT)={3*vdd-0.45}
+   v(xs1.pw)={vdd-0.15} v(xs1.nw)={2*vdd} v(xs2.pw)={2*vdd-0.45} v(xs2.nw)={3*vdd-0.15}
.save v(VMID) v(VOUT) v(VDD) v(VSSI) v(I1A) v(O1A) v(I2A) v(O2A) i(VSUP)
+     v(CK1A) v(CK1B) v(CK2A) v(CK2B)
+     i(VI1A) i(VI1B) i(VO1A) i(VO1B) i(VI2A) i(VI2B) i(VO2A) i(VO2B)
+     i(VR1I) i(VR1O) i(VR2I) i(VR2O)
+     v(xs1.fa) v(xs1.fb) v(xs1.ra) v(xs1.rb) v(xs1.qa) v(xs1.qb) v(xs1.pw) v(xs1.nw)
+     v(xs1.ga) v(xs1.gb) v(xs1.ha) v(xs1.hb)
+     v(xs2.fa) v(xs2.fb) v(xs2.ra) v(xs2.rb) v(xs2.qa) v(xs2.qb) v(xs2.pw) v(xs2.nw)
+     v(xs2.ga) v(xs2.gb) v(xs2.ha) v(xs2.hb)
+     v(xs1.rx) v(xs1.ry) v(xs1.rxb) v(xs1.ryb) v(xs2.rx) v(xs2.ry) v(xs2.rxb) v(xs2.ryb)
.tran 0.05n 5u

.control
run

let window_start = 4e-6
let window_stop = 5e-6
set switches = ( VI1A VI1B VO1A VO1B VI2A VI2B VO2A VO2B )
set stage_numbers = ( 1 2 )
set rising = ( CK1A CK2B )
set falling = ( CK1B CK2A )
set stages = ( xs1 xs2 )
set ins = ( I1A I2A )
set outs = ( O1A O2A )
set gnd = VSSI
set plates_a = ( CK1A CK2A )
set plates_b = ( CK1B CK2B )
set mims = ( VOUT VSSI )
.include bench/pump.inc

print vout_open drift_mv reverse_pct crossing_ns edge_min_ns edge_max_ns
print swing_min_pct drive_min_pct ipeak_ma idd_ua vrail_min vgate_max_v vjunction_max_v fwd_max_v well_pct mim_max_v
.endc
.end
