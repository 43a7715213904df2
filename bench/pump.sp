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
.tran 0.05n 5u

.control
run

* ------------------------------------------------------------------------------
* Open-loop output
* ------------------------------------------------------------------------------
let vo = v(VOUT) - v(VSSI)
meas tran vout_open avg vo from=4u to=5u
meas tran vh1 avg vo from=4u to=4.5u
meas tran vh2 avg vo from=4.5u to=5u
let drift_mv = 1000*abs(vh2 - vh1)

* ------------------------------------------------------------------------------
* Forward and reverse charge of every switch over ten cycles
* ------------------------------------------------------------------------------
let worst = 0
foreach sw VI1A VI1B VO1A VO1B VI2A VI2B VO2A VO2B
  let isw = i($sw)
  let ifwd = (abs(isw) + isw)/2
  let irev = (abs(isw) - isw)/2
  meas tran qf integ ifwd from=4u to=5u
  meas tran qr integ irev from=4u to=5u
  let pct = 100*qr/qf
  if pct > worst
    let worst = pct
  end
end
let reverse_pct = worst

* ------------------------------------------------------------------------------
* Well charge against packet charge
* ------------------------------------------------------------------------------
* Everything that holds the wells is drawn through the replica pins. Each
* stage's replica charge (both pins, either direction) is set against the
* forward charge of its input switches.
let well = 0
foreach stage 1 2
  let ir = abs(i(VR{$stage}I)) + abs(i(VR{$stage}O))
  let ip = i(VI{$stage}A) + i(VI{$stage}B)
  let ipf = (abs(ip) + ip)/2
  meas tran qw integ ir from=4u to=5u
  meas tran qp integ ipf from=4u to=5u
  let pct = 100*qw/qp
  if pct > well
    let well = pct
  end
end
let well_pct = well

* ------------------------------------------------------------------------------
* Plate edges and crossings on the stage plates
* ------------------------------------------------------------------------------
* Every measure starts from -1, so a missing edge voids the run.
let vplate = v(VDD) - v(VSSI)
meas tran vrail avg vplate from=4u to=5u
let v10 = 0.1*vrail
let v50 = 0.5*vrail
let v90 = 0.9*vrail
let edge_min = 1
let edge_max = 0
let missing = 0
foreach plate CK1A CK1B CK2A CK2B
  let pv = v($plate) - v(VSSI)
  let trise = -1
  let tfall = -1
  meas tran trise trig pv val=$&v10 rise=1 td=4u targ pv val=$&v90 rise=1 td=4u
  meas tran tfall trig pv val=$&v90 fall=1 td=4u targ pv val=$&v10 fall=1 td=4u
  if (trise <= 0) | (tfall <= 0)
    let missing = missing + 1
  end
  compose edges values $&trise $&tfall $&edge_min
  let edge_min = vecmin(edges)
  compose edges values $&trise $&tfall $&edge_max
  let edge_max = vecmax(edges)
end

let crossing = 0
foreach edge 1 2
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  let p1a = v(CK1A) - v(VSSI)
  let p1b = v(CK1B) - v(VSSI)
  let p2a = v(CK2A) - v(VSSI)
  let p2b = v(CK2B) - v(VSSI)
  if $edge = 1
    meas tran ta when p1a=$&v50 rise=1 from=4.0u
    meas tran tb when p1b=$&v50 fall=1 from=4.0u
    meas tran tc when p2a=$&v50 fall=1 from=4.0u
    meas tran td when p2b=$&v50 rise=1 from=4.0u
  else
    meas tran ta when p1a=$&v50 fall=1 from=4.0u
    meas tran tb when p1b=$&v50 rise=1 from=4.0u
    meas tran tc when p2a=$&v50 rise=1 from=4.0u
    meas tran td when p2b=$&v50 fall=1 from=4.0u
  end
  if (ta <= 0) | (tb <= 0) | (tc <= 0) | (td <= 0)
    let missing = missing + 1
  end
  compose times values $&ta $&tb $&tc $&td
  let spread = vecmax(times) - vecmin(times)
  if spread > crossing
    let crossing = spread
  end
end
if missing > 0
  echo "ERROR: $&missing plate edges missing, figures withheld"
  quit 1
end
let crossing_ns = 1e9*crossing
let edge_min_ns = 1e9*edge_min
let edge_max_ns = 1e9*edge_max

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
let isup = -i(VSUP)
meas tran ipeak max isup from=4u to=5u
meas tran iavg avg isup from=4u to=5u
meas tran vrail_min min vplate from=4u to=5u
let ipeak_ma = 1e3*ipeak
let idd_ua = 1e6*iavg

* ------------------------------------------------------------------------------
* Junctions and device voltage
* ------------------------------------------------------------------------------
let window_start = 4e-6
let window_stop = 5e-6
set stages = ( xs1 xs2 )
set ins = ( I1A I2A )
set outs = ( O1A O2A )
set gnd = VSSI
.include bench/junctions.inc
set plates = ( CK1A CK2A )
let swing_start = 4e-6
let swing_stop = 5e-6
.include bench/gate_swing.inc
let drive_start = 4e-6
let drive_stop = 5e-6
.include bench/gate_drive.inc

print vout_open drift_mv reverse_pct crossing_ns edge_min_ns edge_max_ns
print swing_min_pct drive_min_pct ipeak_ma idd_ua vrail_min vgate_max_v vjunction_max_v fwd_max_v well_pct
.endc
.end
