* ccp model bench: both stages on forced rails, real clock path
* ==============================================================================
* model_stages.sp  Stage, clock path, divider and comparator figures
* ==============================================================================

* Offsets below the ideal levels. The open-loop levels at 20 uA lie within
* them, and the deepest draws two to three times the open-loop current.
.param dmid=0.15 d1a=0.05 d1b=0.15 d1c=0.3 d2a=0.25 d2b=0.35 d2c=0.55
.param vin2={2*vdd - dmid}
.param out1a={2*vdd - d1a} out1b={2*vdd - d1b} out1c={2*vdd - d1c}
.param out2a={3*vdd - d2a} out2b={3*vdd - d2b} out2c={3*vdd - d2c}

* levels for the fit
.csparam vdd_v={vdd}
.csparam vin2_v={vin2}
.csparam vout1_1={out1a}
.csparam vout1_2={out1b}
.csparam vout1_3={out1c}
.csparam vout2_1={out2a}
.csparam vout2_2={out2b}
.csparam vout2_3={out2c}

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* one source a block, so that each supply current is read alone
VDRV  vdrv 0 {vdd}
VDG   vdg  0 {vdd}
VD1   vd1  0 {vdd}
VD2   vd2  0 {vdd}
VDC   vdc  0 {vdd}

VCLK  clks 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
* PUMP_EN falls while CLK is high, after the last level, for three idle cycles
VEN   ens  0 pwl(0 {vdd} 1620n {vdd} 1621n 0)
XBC   clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
XBE   ens  0 0 vdrv vdrv pen sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Clock path
* ------------------------------------------------------------------------------
XGEN  clk pen p1 p2 vdg 0 ccp_clkgen
XB1A  p1 ck1a vd1 0 ccp_clkbuf
XB1B  p2 ck1b vd1 0 ccp_clkbuf
XB2A  p2 ck2a vd2 0 ccp_clkbuf
XB2B  p1 ck2b vd2 0 ccp_clkbuf

* ------------------------------------------------------------------------------
* Stages between sources
* ------------------------------------------------------------------------------
* Each stage pumps between voltage sources. The output steps through three
* levels. The first settles for three cycles and each later one for two, and
* the next three cycles of each are measured.
* The main-port ammeters read positive forward, and the replicas take the
* sources directly.
VIN1  in1  0 {vdd}
VI1A  in1  i1a 0
VI1B  in1  i1b 0
XS1   i1a i1b o1a o1b in1 out1 in1 out1 ck1a ck1b clk vdg 0 ccp_stage
VO1A  o1a  out1 0
VO1B  o1b  out1 0
VOUT1 out1 0 pwl(0 {out1a} 630n {out1a} 640n {out1b} 1130n {out1b} 1140n {out1c})

VIN2  in2  0 {vin2}
VI2A  in2  i2a 0
VI2B  in2  i2b 0
XS2   i2a i2b o2a o2b in2 out2 in2 out2 ck2a ck2b clk vdg 0 ccp_stage
VO2A  o2a  out2 0
VO2B  o2b  out2 0
VOUT2 out2 0 pwl(0 {out2a} 630n {out2a} 640n {out2b} 1130n {out2b} 1140n {out2c})

* ------------------------------------------------------------------------------
* Divider and comparator
* ------------------------------------------------------------------------------
* SEL steps through the codes, 200 ns each from 200 ns, so that every ratio
* is read at TAP, through its own tap switch
VDIV  vdiv 0 4.0
VS0   sel0 0 pwl(0 0  200n 0  201n {vdd}  400n {vdd}  401n 0)
VS1   sel1 0 pwl(0 0  400n 0  401n {vdd}  600n {vdd}  601n 0)
VS2   sel2 0 pwl(0 0  600n 0  601n {vdd}  800n {vdd}  801n 0)
VS3   sel3 0 pwl(0 0  800n 0  801n {vdd} 1000n {vdd} 1001n 0)
VS4   sel4 0 pwl(0 0 1000n 0 1001n {vdd} 1200n {vdd} 1201n 0)
VS5   sel5 0 pwl(0 0 1200n 0 1201n {vdd} 1400n {vdd} 1401n 0)
VS6   sel6 0 pwl(0 0 1400n 0 1401n {vdd} 1600n {vdd} 1601n 0)
VS7   sel7 0 pwl(0 0 1600n 0 1601n {vdd} 1800n {vdd} 1801n 0)
XDIV  vdiv tapd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdrv 0 ccp_divider

* TAP rises 2 mV a cycle, from 20 mV below VREF
VTAP  tapc 0 pwl(0 1.18 2030n 1.2206)
VREFS vrefs 0 1.2
RREF  vrefs vref 10k
XCMP  clk tapc vref cmp vdc 0 ccp_comparator
XLD   cmp 0 0 vdrv vdrv cmpl sky130_fd_sc_hd__buf_1

* output reservoir on a 1 V/2.03 us ramp, for its capacitance at the corner
VCO   cos  0 pwl(0 3.5 2030n 4.5)
XCO   cos  0 ccp_cout

* Wells start on their rails
.ic v(xs1.pw)={out1a - vdd} v(xs1.nw)={2*vdd}
+   v(xs2.pw)={out2a - vdd} v(xs2.nw)={vin2 + vdd}
.save v(clk) v(cmp) v(tapc) v(vdiv) i(VDIV) i(VCO)
+     v(tapd)
+     i(VDG) i(VD1) i(VD2) i(VDC) i(VIN1) i(VIN2) i(VOUT1) i(VOUT2)
+     i(VI1A) i(VI1B) i(VO1A) i(VO1B) i(VI2A) i(VI2B) i(VO2A) i(VO2B)
.tran 0.2n 2030n

.control
run

* ------------------------------------------------------------------------------
* Stage currents at each level
* ------------------------------------------------------------------------------
* Each window is three cycles, six packets. A measure that fails voids the
* run.
let failures = 0
set stage_numbers = ( 1 2 )
let level_from = 330e-9
let level_pitch = 500e-9
let level_length = 300e-9
.include bench/model_levels.inc

* ------------------------------------------------------------------------------
* Idle supply
* ------------------------------------------------------------------------------
set idle_from = "1730n"
set idle_to = "2030n"
set cmp_from = "130n"
set cmp_to = "2030n"
.include bench/model_idle.inc

* ------------------------------------------------------------------------------
* Divider ratios and string current
* ------------------------------------------------------------------------------
let code_at = 390e-9 + vector(8)*200e-9
set string_from = "1000n"
set string_to = "1100n"
.include bench/model_divider.inc

* ------------------------------------------------------------------------------
* Comparator trip point
* ------------------------------------------------------------------------------
set trip_from = "150n"
let tap_step = 2e-3
.include bench/model_trip.inc

* ------------------------------------------------------------------------------
* Output reservoir
* ------------------------------------------------------------------------------
let ramp_rate = 1/2.03e-6
set ramp_from = "130n"
set ramp_to = "2030n"
.include bench/model_reservoir.inc

if failures > 0
  echo "ERROR: $&failures measures failed, figures withheld"
  quit 1
end

print iout1_1 iout1_2 iout1_3 iin1_1 iin1_2 iin1_3 idrv1_1 idrv1_2 idrv1_3
print iout2_1 iout2_2 iout2_3 iin2_1 iin2_2 iin2_3 idrv2_1 idrv2_2 idrv2_3
print iclk_1 iclk_2 iclk_3 qrev1_1 qrev1_2 qrev1_3 qrev2_1 qrev2_2 qrev2_3
print idrv1_idle idrv2_idle iclk_idle icmp istring vdiv_v cout_pf
print vdd_v vin2_v vout1_1 vout1_2 vout1_3 vout2_1 vout2_2 vout2_3
print ratio_0 ratio_1 ratio_2 ratio_3 ratio_4 ratio_5 ratio_6 ratio_7 cmp_trip
.endc
.end
