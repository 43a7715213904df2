* ccp pump bench: clock path and both stages open loop at 20 uA
* ==============================================================================
* pump.sp  Open-loop pump with switch ammeters
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
VSUP VSUP 0 {vdd}
RSUP VSUP VDD 1
VDRV VDRV 0 {vdd}

VCLK CLKS 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
VEN  ENS  0 {vdd}
XBC  CLKS 0 0 VDRV VDRV CLK  sky130_fd_sc_hd__buf_2
XBE  ENS  0 0 VDRV VDRV PEN  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Clock path
* ------------------------------------------------------------------------------
XGEN CLK PEN P1 P2 VDD 0 ccp_clkgen
XB1A P1 CK1A VDD 0 ccp_clkbuf
XB1B P2 CK1B VDD 0 ccp_clkbuf
XB2A P2 CK2A VDD 0 ccp_clkbuf
XB2B P1 CK2B VDD 0 ccp_clkbuf

* ------------------------------------------------------------------------------
* Stages with ammeters
* ------------------------------------------------------------------------------
* each ammeter reads positive in the forward direction
VI1A VDD  I1A  0
VI1B VDD  I1B  0
XS1  I1A I1B O1A O1B CK1A CK1B 0 ccp_stage1
VO1A O1A VMID 0
VO1B O1B VMID 0
VI2A VMID I2A  0
VI2B VMID I2B  0
XS2  I2A I2B O2A O2B CK2A CK2B 0 ccp_stage2
VO2A O2A VOUT 0
VO2B O2B VOUT 0

* ------------------------------------------------------------------------------
* Output and load
* ------------------------------------------------------------------------------
XCO VOUT 0 ccp_cout
CWM VMID 0 50f
CWO VOUT 0 80f
IL  VOUT 0 20u
CL  VOUT 0 50p

.ic v(VMID)={2*vdd-0.15} v(VOUT)={3*vdd-0.45}
+   v(xs1.pw)={vdd} v(xs1.nw)={2*vdd-0.15} v(xs2.pw)={2*vdd-0.15} v(xs2.nw)={3*vdd-0.45}
.tran 0.05n 5u

.control
run

* open-loop output, settled
meas tran vout_open avg v(VOUT) from=4u to=5u
meas tran vh1 avg v(VOUT) from=4u to=4.5u
meas tran vh2 avg v(VOUT) from=4.5u to=5u
let drift_mv = 1000*abs(vh2 - vh1)

* forward and reverse charge of every switch over ten cycles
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

* plate crossings at one phase change each way
let crossing = 0
foreach edge 1 2
  if $edge = 1
    meas tran ta when v(CK1A)={vdd/2} rise=1 from=4.0u
    meas tran tb when v(CK1B)={vdd/2} fall=1 from=4.0u
    meas tran tc when v(CK2A)={vdd/2} fall=1 from=4.0u
    meas tran td when v(CK2B)={vdd/2} rise=1 from=4.0u
  else
    meas tran ta when v(CK1A)={vdd/2} fall=1 from=4.0u
    meas tran tb when v(CK1B)={vdd/2} rise=1 from=4.0u
    meas tran tc when v(CK2A)={vdd/2} rise=1 from=4.0u
    meas tran td when v(CK2B)={vdd/2} fall=1 from=4.0u
  end
  let times = vector(4)
  let times[0] = ta
  let times[1] = tb
  let times[2] = tc
  let times[3] = td
  let spread = vecmax(times) - vecmin(times)
  if spread > crossing
    let crossing = spread
  end
end
let crossing_ns = 1e9*crossing

* largest terminal voltage of the stage MOS and largest junction forward bias
let vmos = 0
let fwd = -10
let dv = abs(v(xs1.fa) - v(xs1.fb))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs1.fa) - v(I1A))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs1.fb) - v(I1A))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs1.fa) - v(xs1.pw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs1.fb) - v(xs1.pw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(I1A) - v(xs1.pw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs1.fa) - v(O1A))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs1.fb) - v(O1A))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs1.fa) - v(xs1.nw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs1.fb) - v(xs1.nw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(O1A) - v(xs1.nw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = v(xs1.pw) - v(xs1.fa)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(xs1.pw) - v(xs1.fb)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(xs1.pw) - v(I1A)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(xs1.fa) - v(xs1.nw)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(xs1.fb) - v(xs1.nw)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(O1A) - v(xs1.nw)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(xs1.pw) - v(xs1.nw)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = abs(v(xs2.fa) - v(xs2.fb))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs2.fa) - v(I2A))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs2.fb) - v(I2A))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs2.fa) - v(xs2.pw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs2.fb) - v(xs2.pw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(I2A) - v(xs2.pw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs2.fa) - v(O2A))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs2.fb) - v(O2A))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs2.fa) - v(xs2.nw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(xs2.fb) - v(xs2.nw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = abs(v(O2A) - v(xs2.nw))
meas tran peak max dv from=4u to=5u
if peak > vmos
  let vmos = peak
end
let dv = v(xs2.pw) - v(xs2.fa)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(xs2.pw) - v(xs2.fb)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(xs2.pw) - v(I2A)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(xs2.fa) - v(xs2.nw)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(xs2.fb) - v(xs2.nw)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(O2A) - v(xs2.nw)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let dv = v(xs2.pw) - v(xs2.nw)
meas tran peak max dv from=4u to=5u
if peak > fwd
  let fwd = peak
end
let vdev_max_v = vmos
let fwd_max_v = fwd

print vout_open drift_mv reverse_pct crossing_ns vdev_max_v fwd_max_v
.endc
.end
