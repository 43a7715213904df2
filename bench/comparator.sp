* ccp_comparator testbench
* ==============================================================================
* comparator.sp  Skip comparator decisions at 2 mV overdrive
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDDC  vdd_src   0       {vdd}
RDDC  vdd_src   vdd     1
VDDL  vdd_logic 0       {vdd}

* ------------------------------------------------------------------------------
* Clock, reference and tap
* ------------------------------------------------------------------------------

* 10 MHz clock, rising edges at 10 ns + k * 100 ns
VCK   clk_src 0 PULSE(0 {vdd} 9.5n 1n 1n 49n 100n)
XBCK  clk_src 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2

VREF  vref_src 0 1.2
RREF  vref_src vref 10k

* TAP alternates +2 mV and -2 mV on successive cycles, changing 15 ns after each
* rising edge so that it settles for 85 ns, then ramps from -25 mV to +25 mV
* at 1 mV per cycle
VTAP  tap_src 0 PWL(0 1.202
+ 24.5n 1.202 25.5n 1.198 124.5n 1.198 125.5n 1.202 224.5n 1.202 225.5n 1.198
+ 324.5n 1.198 325.5n 1.202 424.5n 1.202 425.5n 1.198 524.5n 1.198 525.5n 1.202
+ 624.5n 1.202 625.5n 1.198 724.5n 1.198 725.5n 1.175 5725.5n 1.225)
RTAP  tap_src tap 250k
CTAP  tap     0   30f

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

XDUT  clk tap vref cmp vdd 0 ccp_comparator
XLD   cmp 0 0 vdd_logic vdd_logic cmp_load sky130_fd_sc_hd__buf_1
CLD   cmp_load 0 5f

* The latch resolves a few millivolts, so the step error must stay well below that
.option reltol=1e-4
.tran 0.2n 5760n

.control
run

* half supply
meas tran vdd_v AVG v(vdd) FROM=700n TO=800n > /dev/null
let half = vdd_v / 2

* decision delays, cycles 2 to 7
* Each window must hold its own CMP edge, so a missed decision fails the run.
meas tran td2 TRIG v(clk) VAL=$&half RISE=3 TARG v(cmp) VAL=$&half FALL=1 TD=205n > /dev/null
meas tran td3 TRIG v(clk) VAL=$&half RISE=4 TARG v(cmp) VAL=$&half RISE=1 TD=305n > /dev/null
meas tran td4 TRIG v(clk) VAL=$&half RISE=5 TARG v(cmp) VAL=$&half FALL=1 TD=405n > /dev/null
meas tran td5 TRIG v(clk) VAL=$&half RISE=6 TARG v(cmp) VAL=$&half RISE=1 TD=505n > /dev/null
meas tran td6 TRIG v(clk) VAL=$&half RISE=7 TARG v(cmp) VAL=$&half FALL=1 TD=605n > /dev/null
meas tran td7 TRIG v(clk) VAL=$&half RISE=8 TARG v(cmp) VAL=$&half RISE=1 TD=705n > /dev/null

* levels just before the next rising edge
meas tran level2 FIND v(cmp) AT=305n > /dev/null
meas tran level3 FIND v(cmp) AT=405n > /dev/null
meas tran level4 FIND v(cmp) AT=505n > /dev/null
meas tran level5 FIND v(cmp) AT=605n > /dev/null
meas tran level6 FIND v(cmp) AT=705n > /dev/null
meas tran level7 FIND v(cmp) AT=805n > /dev/null

* kickback, peak to peak around two rising edges
meas tran tap_max2 MAX v(tap) FROM=208n TO=222n > /dev/null
meas tran tap_min2 MIN v(tap) FROM=208n TO=222n > /dev/null
meas tran tap_max3 MAX v(tap) FROM=308n TO=322n > /dev/null
meas tran tap_min3 MIN v(tap) FROM=308n TO=322n > /dev/null

* input offset from the trip point on the ramp
meas tran t_trip WHEN v(cmp)=$&half FALL=1 TD=730n > /dev/null
meas tran t_sample WHEN v(clk)=$&half RISE=LAST FROM=730n TO=$&t_trip > /dev/null
meas tran tap_trip FIND v(tap) AT=$&t_sample > /dev/null
meas tran vref_trip FIND v(vref) AT=$&t_sample > /dev/null

* supply current over six cycles
meas tran idd AVG i(VDDC) FROM=205n TO=805n > /dev/null

* figures
compose delays     values $&td2 $&td3 $&td4 $&td5 $&td6 $&td7
compose pos_levels values $&level2 $&level4 $&level6
compose neg_levels values $&level3 $&level5 $&level7
compose tops       values $&tap_max2 $&tap_max3
compose dips       values $&tap_min2 $&tap_min3
let t_decide_ns = vecmax(delays) * 1e9
let cmp_pos_v   = vecmax(pos_levels)
let cmp_neg_v   = vecmin(neg_levels)
let passes      = mean(pos_levels lt 0.1 * vdd_v) * 3 + mean(neg_levels gt 0.9 * vdd_v) * 3
let kickback_mv = vecmax(tops - dips) * 1e3
let iq_ua       = -idd * 1e6
let offset_mv   = (tap_trip - vref_trip) * 1e3
print t_decide_ns cmp_pos_v cmp_neg_v passes kickback_mv iq_ua offset_mv
.endc

.end
