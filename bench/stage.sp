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

* the stage's ground on a node of its own, so the device check can read it
VSS  vss 0 0
XS1  vdd vdd out out vdd out vdd out cka ckb clk vdd vss ccp_stage

IL   out 0 20u
CL   out 0 50p

* Started near the open-loop level, wells on their rails (as in pump.sp)
.ic v(out)={2*vdd-0.15} v(xs1.pw)={vdd-0.15} v(xs1.nw)={2*vdd}
.save v(vdd) v(out) v(cka) v(ckb)
+     v(xs1.fa) v(xs1.fb) v(xs1.ra) v(xs1.rb) v(xs1.qa) v(xs1.qb)
+     v(xs1.pw) v(xs1.nw) v(xs1.ga) v(xs1.gb) v(xs1.ha) v(xs1.hb) v(vss)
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
* Junctions and device voltages
* ------------------------------------------------------------------------------
let window_start = 1e-6
let window_stop = 3e-6
set stages = ( xs1 )
set ins = ( vdd )
set outs = ( out )
set gnd = vss
.include bench/junctions.inc
set plates = ( cka )
let swing_start = 1e-6
let swing_stop = 3e-6
.include bench/gate_swing.inc
let drive_start = 1e-6
let drive_stop = 3e-6
.include bench/gate_drive.inc

* well rails against their aim, for the record
meas tran pw_rail avg v(xs1.pw) from=2u to=3u
meas tran nw_rail avg v(xs1.nw) from=2u to=3u

print vout_open fwd_max_v vgate_max_v vjunction_max_v swing_min_pct drive_min_pct pw_rail nw_rail
.endc
.end
