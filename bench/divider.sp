* ccp_divider testbench
* ==============================================================================
* divider.sp  Divider taps and step response, every code
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and output
* ------------------------------------------------------------------------------

VDDA  vdd_src   0      {vdd}
RDDA  vdd_src   vdd    1
VDDL  vdd_logic 0      {vdd}

* Each 1 us slot selects one code. VOUT steps up 50 mV at 520 ns into the slot
* and back at 950 ns. The output reservoir sits on VOUT.
VOUT  vout_src  0      PULSE(4.0 4.05 520n 1n 1n 429n 1u)
ROUT  vout_src  vout   1
COUT  vout      0      100p

* ------------------------------------------------------------------------------
* One-hot code from the controller
* ------------------------------------------------------------------------------

VS0   sel0_src  0      PULSE({vdd} 0 1u 1n 1n 7u 100u)
VS1   sel1_src  0      PULSE(0 {vdd} 1u 1n 1n 999n 100u)
VS2   sel2_src  0      PULSE(0 {vdd} 2u 1n 1n 999n 100u)
VS3   sel3_src  0      PULSE(0 {vdd} 3u 1n 1n 999n 100u)
VS4   sel4_src  0      PULSE(0 {vdd} 4u 1n 1n 999n 100u)
VS5   sel5_src  0      PULSE(0 {vdd} 5u 1n 1n 999n 100u)
VS6   sel6_src  0      PULSE(0 {vdd} 6u 1n 1n 999n 100u)
VS7   sel7_src  0      PULSE(0 {vdd} 7u 1n 1n 999n 100u)
XB0   sel0_src  0 0 vdd_logic vdd_logic sel0 sky130_fd_sc_hd__buf_1
XB1   sel1_src  0 0 vdd_logic vdd_logic sel1 sky130_fd_sc_hd__buf_1
XB2   sel2_src  0 0 vdd_logic vdd_logic sel2 sky130_fd_sc_hd__buf_1
XB3   sel3_src  0 0 vdd_logic vdd_logic sel3 sky130_fd_sc_hd__buf_1
XB4   sel4_src  0 0 vdd_logic vdd_logic sel4 sky130_fd_sc_hd__buf_1
XB5   sel5_src  0 0 vdd_logic vdd_logic sel5 sky130_fd_sc_hd__buf_1
XB6   sel6_src  0 0 vdd_logic vdd_logic sel6 sky130_fd_sc_hd__buf_1
XB7   sel7_src  0 0 vdd_logic vdd_logic sel7 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Divider and its comparator load
* ------------------------------------------------------------------------------

XDUT  vout tap sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd 0 ccp_divider

VCK   clk_src   0      PULSE(0 {vdd} 9.5n 1n 1n 49n 100n)
XBCK  clk_src   0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2
VREF  vref_src  0      1.2
RREF  vref_src  vref   10k
XCMP  clk tap vref cmp vdd 0 ccp_comparator
XLD   cmp 0 0 vdd_logic vdd_logic cmp_load sky130_fd_sc_hd__buf_1

.tran 0.5n 8u

.control
run

* Samples sit 5 ns ahead of a clock edge, clear of comparator kickback. The
* settling error is taken 85 ns after the VOUT step.
let vth   = vector(8)
let taus  = vector(8)
let settles = vector(8)
let slot  = 0
while slot < 8
  let t_ratio = slot * 1e-6 + 505e-9
  let t_step  = slot * 1e-6 + 520e-9
  let t_final = slot * 1e-6 + 905e-9
  let t_late  = slot * 1e-6 + 605e-9
  meas tran tap_low   FIND v(tap)  AT=$&t_ratio > /dev/null
  meas tran vout_low  FIND v(vout) AT=$&t_ratio > /dev/null
  meas tran tap_high  FIND v(tap)  AT=$&t_final > /dev/null
  meas tran vout_high FIND v(vout) AT=$&t_final > /dev/null
  let tap_63 = tap_low + 0.632 * (tap_high - tap_low)
  meas tran t_63 WHEN v(tap)=$&tap_63 RISE=1 TD=$&t_step > /dev/null
  meas tran tap_late FIND v(tap) AT=$&t_late > /dev/null
  let vth[slot]   = 1.2 * vout_low / tap_low
  let taus[slot]  = (t_63 - t_step) * 1e9
  let settles[slot] = 100 * (tap_high - tap_late) / (tap_high - tap_low)
  unlet tap_low vout_low tap_high vout_high t_63 tap_late
  let slot = slot + 1
end

* string current at code 3, VOUT at 4.0 V
meas tran i_vout AVG i(VOUT) FROM=3.1u TO=3.5u > /dev/null

* figures
let vth_c0_v     = vth[0]
let vth_c1_v     = vth[1]
let vth_c2_v     = vth[2]
let vth_c3_v     = vth[3]
let vth_c4_v     = vth[4]
let vth_c5_v     = vth[5]
let vth_c6_v     = vth[6]
let vth_c7_v     = vth[7]
let tau_ns       = vecmax(taus)
let settle_pct   = vecmax(abs(settles))
let istring_ua   = -i_vout * 1e6
print vth_c0_v vth_c1_v vth_c2_v vth_c3_v vth_c4_v vth_c5_v vth_c6_v vth_c7_v
print tau_ns settle_pct istring_ua
.endc

.end
