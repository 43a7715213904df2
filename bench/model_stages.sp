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
* Each window is three cycles, six packets. A measure that fails leaves its
* -1e30 in place and voids the run.
let failures = 0
foreach level 1 2 3
  let start = 330e-9 + ($level - 1)*500e-9
  let stop = start + 300e-9

  let m = -1e30
  meas tran m avg i(VOUT1) from=$&start to=$&stop
  let iout1_$level = m
  let m = -1e30
  meas tran m avg i(VOUT2) from=$&start to=$&stop
  let iout2_$level = m
  let m = -1e30
  let ineg = -i(VIN1)
  meas tran m avg ineg from=$&start to=$&stop
  let iin1_$level = m
  let m = -1e30
  let ineg = -i(VIN2)
  meas tran m avg ineg from=$&start to=$&stop
  let iin2_$level = m
  let m = -1e30
  let ineg = -i(VD1)
  meas tran m avg ineg from=$&start to=$&stop
  let idrv1_$level = m
  let m = -1e30
  let ineg = -i(VD2)
  meas tran m avg ineg from=$&start to=$&stop
  let idrv2_$level = m
  let m = -1e30
  let ineg = -i(VDG)
  meas tran m avg ineg from=$&start to=$&stop
  let iclk_$level = m
  compose found values iout1_$level iout2_$level iin1_$level iin2_$level idrv1_$level idrv2_$level iclk_$level
  if vecmin(found) < -1e29
    let failures = failures + 1
  end

  * reverse charge of the four main switches of each stage
  foreach stage 1 2
    let irev = (abs(i(VI{$stage}A)) - i(VI{$stage}A))/2 + (abs(i(VI{$stage}B)) - i(VI{$stage}B))/2
    let irev = irev + (abs(i(VO{$stage}A)) - i(VO{$stage}A))/2 + (abs(i(VO{$stage}B)) - i(VO{$stage}B))/2
    let m = -1e30
    meas tran m integ irev from=$&start to=$&stop
    if m < -1e29
      let failures = failures + 1
    end
    let qrev{$stage}_$level = m
  end
end

* ------------------------------------------------------------------------------
* Idle supply
* ------------------------------------------------------------------------------
let idrv1_idle = -1e30
let idrv2_idle = -1e30
let iclk_idle = -1e30
let icmp = -1e30
let ineg = -i(VD1)
meas tran idrv1_idle avg ineg from=1730n to=2030n
let ineg = -i(VD2)
meas tran idrv2_idle avg ineg from=1730n to=2030n
let ineg = -i(VDG)
meas tran iclk_idle avg ineg from=1730n to=2030n
let ineg = -i(VDC)
meas tran icmp avg ineg from=130n to=2030n
compose found values idrv1_idle idrv2_idle iclk_idle icmp
if vecmin(found) < -1e29
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Divider ratios and string current
* ------------------------------------------------------------------------------
let vdiv_v = -1
let istring = 1
meas tran vdiv_v find v(vdiv) at=1000n
meas tran istring avg i(VDIV) from=1000n to=1100n
let istring = -istring
if (vdiv_v <= 0) | (istring <= 0)
  let failures = failures + 1
end
foreach code 0 1 2 3 4 5 6 7
  let m = -1
  let t_code = 390e-9 + $code*200e-9
  meas tran m find v(tapd) at=$&t_code
  if m <= 0
    let failures = failures + 1
  end
  let ratio_$code = m / vdiv_v
end

* ------------------------------------------------------------------------------
* Comparator trip point
* ------------------------------------------------------------------------------
* The deciding edge is the last rising CLK edge before CMP falls. TAP lies
* between the values of that edge and of the one before, 2 mV lower.
let half = 0.5*vdd_v
let t_trip = -1
let t_edge = -1
meas tran t_trip when v(cmp)=$&half fall=1 td=150n
meas tran t_edge when v(clk)=$&half rise=last from=150n to=$&t_trip
if (t_trip <= 0) | (t_edge <= 0)
  let failures = failures + 1
end
meas tran tap_trip find v(tapc) at=$&t_edge
let cmp_trip = tap_trip - 0.001

* ------------------------------------------------------------------------------
* Output reservoir
* ------------------------------------------------------------------------------
let m = 1e30
meas tran m avg i(VCO) from=130n to=2030n
if m > 1e29
  let failures = failures + 1
end
let cout_pf = -1e12*m*2.03e-6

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
