ccp stage bench: one doubler stage open loop at 20 uA, junction forward bias

* ==============================================================================
* stage.sp  Junctions of one ccp_stage, driven as stage 1 of the pump
* ==============================================================================
* The stage doubles VDD into 20 uA and 50 pF. Its plates come from two real
* plate drivers fed with complementary phases from kit buffers, with a
* non-overlap gap of about the clock generator's (0.058 ns at tt). The phases
* follow CLK as P1 and P2 do in ccp_top: P1 falls and P2 rises after a CLK
* rise, and the replica doublers run from the same CLK.

.csparam vsupply={vdd}
.param dead=0.1n tedge=0.2n tphase=11n

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
VSUP  vdd  0 {vdd}
VCLKS clks 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
XBC   clks 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* P1 falls at tphase and rises dead after P2 falls; P2 rises dead after P1
* falls and falls at tphase + 50 ns
VP1S  p1s  0 PULSE({vdd} 0 {tphase} {tedge} {tedge} {50n + dead - tedge} 100n)
VP2S  p2s  0 PULSE(0 {vdd} {tphase + dead} {tedge} {tedge} {50n - dead - tedge} 100n)
XB1   p1s  0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
XB2   p2s  0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Plate drivers and the stage under test
* ------------------------------------------------------------------------------
.include netlist/ccp_clkbuf.spice
XDA  p1 cka vdd 0 ccp_clkbuf
XDB  p2 ckb vdd 0 ccp_clkbuf

XS1  vdd vdd out out vdd out cka ckb clk vdd 0 ccp_stage

IL   out 0 20u
CL   out 0 50p

* Started near the open-loop level, wells on their rails (as in pump.sp)
.ic v(out)={2*vdd-0.15} v(xs1.pw)={vdd-0.15} v(xs1.nw)={2*vdd}
.save v(vdd) v(out) v(cka) v(ckb)
+     v(xs1.fa) v(xs1.fb) v(xs1.ra) v(xs1.rb) v(xs1.qa) v(xs1.qb)
+     v(xs1.pw) v(xs1.nw)
.tran 0.05n 3u

.control
run

* ------------------------------------------------------------------------------
* Open-loop output
* ------------------------------------------------------------------------------
let vout_open = -1
meas tran vout_open avg v(out) from=2u to=3u
if vout_open <= 0
  echo "ERROR: no output average, figures withheld"
  quit 1
end

* ------------------------------------------------------------------------------
* Junctions
* ------------------------------------------------------------------------------
* Every n+ region of the stage's 5 V devices but the clamp's lies in pw, and
* every p+ region in nw, so each junction is one of these differences (anode
* minus cathode): pw over each n+ node and port, each p+ node and port over
* nw, pw over nw, and the substrate over the deep n-well. The clamp's n+
* regions (IN and OUT) lie in the substrate and stay reverse biased. The
* window starts after 1 us.
let fwd = -10
let failures = 0
foreach node fa fb ra rb qa qb
  let dv = v(xs1.pw) - v(xs1.{$node})
  let peak = -100
  meas tran peak max dv from=1u to=3u
  if peak < -99
    let failures = failures + 1
  end
  if peak > fwd
    let fwd = peak
  end
  let dv = v(xs1.{$node}) - v(xs1.nw)
  let peak = -100
  meas tran peak max dv from=1u to=3u
  if peak < -99
    let failures = failures + 1
  end
  if peak > fwd
    let fwd = peak
  end
end

* ports: IN (vdd) and OUT against pw, OUT against nw, the wells and the
* substrate
let ports = vector(5)
let dv = v(xs1.pw) - v(vdd)
let peak = -100
meas tran peak max dv from=1u to=3u
let ports[0] = peak
let dv = v(xs1.pw) - v(out)
let peak = -100
meas tran peak max dv from=1u to=3u
let ports[1] = peak
let dv = v(out) - v(xs1.nw)
let peak = -100
meas tran peak max dv from=1u to=3u
let ports[2] = peak
let dv = v(xs1.pw) - v(xs1.nw)
let peak = -100
meas tran peak max dv from=1u to=3u
let ports[3] = peak
let dv = 0 - v(xs1.nw)
let peak = -100
meas tran peak max dv from=1u to=3u
let ports[4] = peak
if vecmin(ports) < -99
  let failures = failures + 1
end
if vecmax(ports) > fwd
  let fwd = vecmax(ports)
end

if failures > 0
  echo "ERROR: $&failures junction measures failed, figures withheld"
  quit 1
end
let fwd_max_v = fwd

* well rails against their aim, for the record
meas tran pw_rail avg v(xs1.pw) from=2u to=3u
meas tran nw_rail avg v(xs1.nw) from=2u to=3u

print vout_open fwd_max_v pw_rail nw_rail
.endc
.end
