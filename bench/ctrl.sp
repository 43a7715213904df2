ccp_ctrl transistor-level check
* =============================================================================
* ctrl.sp  Mapped ccp_ctrl on kit cells, one enable sequence
* =============================================================================

.include build/ccp_ctrl.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* The input buffers have their own rail so that iq_ua is the block's alone.
VSUP  VSRC 0    {vdd}
RSUP  VSRC VDD  1
VDRV  VDRV 0    {vdd}

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* Rising CLK edges at 50 ns + k 100 ns, 13 pulses, then held low for iq_ua.
VCLK  CLK_SRC  0  PULSE(0 {vdd} 50n 1n 1n 49n 100n 13)
VEN   EN_SRC   0  PWL(0 0   320n 0 321n {vdd}   920n {vdd} 921n 0)
VCMP  CMP_SRC  0  PWL(0 {vdd}  560n {vdd} 561n 0   660n 0 661n {vdd}
+                     720n {vdd} 721n 0   860n 0 861n {vdd})
VT0   T0_SRC   0  {vdd}
VT1   T1_SRC   0  PWL(0 {vdd}  820n {vdd} 821n 0)
VT2   T2_SRC   0  PWL(0 0      820n 0 821n {vdd})

XBCLK CLK_SRC 0 0 VDRV VDRV CLK sky130_fd_sc_hd__buf_2
XBEN  EN_SRC  0 0 VDRV VDRV EN  sky130_fd_sc_hd__buf_2
XBCMP CMP_SRC 0 0 VDRV VDRV CMP sky130_fd_sc_hd__buf_2
XBT0  T0_SRC  0 0 VDRV VDRV T0  sky130_fd_sc_hd__buf_2
XBT1  T1_SRC  0 0 VDRV VDRV T1  sky130_fd_sc_hd__buf_2
XBT2  T2_SRC  0 0 VDRV VDRV T2  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Block under test
* -----------------------------------------------------------------------------

XC CLK EN CMP T0 T1 T2 PUMP_EN S0 S1 S2 S3 S4 S5 S6 S7 READY VDD 0 ccp_ctrl

* -----------------------------------------------------------------------------
* Output loads
* -----------------------------------------------------------------------------

* Estimated gate and wire loads, plain capacitors because they stand for the
* gating switch of ccp_clkgen and the tap gates of ccp_divider, which have no
* netlist yet.
CLPE  PUMP_EN 0  20f
CLS0  S0      0  15f
CLS1  S1      0  15f
CLS2  S2      0  15f
CLS3  S3      0  15f
CLS4  S4      0  15f
CLS5  S5      0  15f
CLS6  S6      0  15f
CLS7  S7      0  15f
CLRD  READY   0  10f

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.control
set noaskquit

* Every measure starts from a value that fails its check, because a failed
* meas leaves the name as it was.
tran 20p 1500n 0 100p

let failures = 0

* supply level and thresholds
let vdd_v = -1
meas tran vdd_v avg v(VDD) from=1400n to=1500n
let half = vdd_v / 2
let high = 0.9 * vdd_v
let low = 0.1 * vdd_v
if vdd_v < 0
  let failures = failures + 1
  echo "ctrl: supply not measured"
end

* tap select after two clocks with EN low, code 011
let sel_others = v(S0) + v(S1) + v(S2) + v(S4) + v(S5) + v(S6) + v(S7)
let sel3_v = -1
let sel_others_v = 99
meas tran sel3_v find v(S3) at=240n
meas tran sel_others_v find sel_others at=240n
if sel3_v < high
  let failures = failures + 1
  echo "ctrl: SEL3 not high after two clocks"
end
if sel_others_v > low
  let failures = failures + 1
  echo "ctrl: other taps selected after two clocks"
end

* PUMP_EN low until EN has passed the synchroniser. The second synchroniser
* stage starts wherever the operating point left it and is cleared by the
* first rising edge (50 ns); in the high phase of that edge PUMP_EN may pulse
* for a nanosecond, which the gating switch never passes, because it passes
* the inverted clock. PUMP_EN must be low at the first falling edge and from
* then on.
let pump_en_first_fall_v = 99
meas tran pump_en_first_fall_v find v(PUMP_EN) at=100n
let pump_en_off_max_v = 99
meas tran pump_en_off_max_v max v(PUMP_EN) from=60n to=445n
if pump_en_first_fall_v > low | pump_en_off_max_v > low
  let failures = failures + 1
  echo "ctrl: PUMP_EN rose before EN was synchronised"
end

* second rising edge after EN, CMP high
let pump_en_delay_s = -1
meas tran pump_en_delay_s trig v(CLK) val=$&half rise=1 td=440n targ v(PUMP_EN) val=$&half rise=1 td=440n
let pump_en_delay_ns = pump_en_delay_s * 1e9
let pump_en_on_v = -1
meas tran pump_en_on_v find v(PUMP_EN) at=540n
if pump_en_delay_s < 0 | pump_en_delay_s > 10n
  let failures = failures + 1
  echo "ctrl: PUMP_EN missing after the second clock"
end
if pump_en_on_v < high
  let failures = failures + 1
  echo "ctrl: PUMP_EN not held high in the low phase"
end

* CMP to PUMP_EN through the open latch, settled before the falling edge
let cmp_delay_s = -1
let clk_fall_s = -1
let pump_en_rise_s = 1
meas tran cmp_delay_s trig v(CMP) val=$&half rise=1 td=650n targ v(PUMP_EN) val=$&half rise=1 td=650n
meas tran clk_fall_s when v(CLK)=$&half fall=1 td=650n
meas tran pump_en_rise_s when v(PUMP_EN)=$&high rise=1 td=650n
let cmp_delay_ns = cmp_delay_s * 1e9
let pump_en_margin_ns = (clk_fall_s - pump_en_rise_s) * 1e9
if cmp_delay_s < 0 | pump_en_margin_ns < 0
  let failures = failures + 1
  echo "ctrl: PUMP_EN late for the falling edge"
end

* CMP falling in the low phase must not reach PUMP_EN
let pump_en_hold_min_v = -1
meas tran pump_en_hold_min_v min v(PUMP_EN) from=705n to=748n
if pump_en_hold_min_v < high
  let failures = failures + 1
  echo "ctrl: PUMP_EN followed CMP in the low phase"
end

* code 101 taken at the edge after the change
let sel_moved = v(S0) + v(S1) + v(S2) + v(S3) + v(S4) + v(S6) + v(S7)
let sel5_v = -1
let sel_moved_v = 99
meas tran sel5_v find v(S5) at=940n
meas tran sel_moved_v find sel_moved at=940n
if sel5_v < high | sel_moved_v > low
  let failures = failures + 1
  echo "ctrl: code 101 not decoded"
end

* EN falling clears PUMP_EN just after the next rising edge (950 ns), not
* before, and the tap is held while disabled
let pump_en_kept_min_v = -1
let en_off_delay_s = -1
meas tran pump_en_kept_min_v min v(PUMP_EN) from=925n to=950n
meas tran en_off_delay_s trig v(CLK) val=$&half rise=1 td=930n targ v(PUMP_EN) val=$&half fall=1 td=900n
let en_off_delay_ns = en_off_delay_s * 1e9
let pump_en_dis_max_v = 99
let sel_dis_min_v = -1
meas tran pump_en_dis_max_v max v(PUMP_EN) from=960n to=1500n
meas tran sel_dis_min_v min v(S5) from=935n to=1500n
if pump_en_kept_min_v < high
  let failures = failures + 1
  echo "ctrl: PUMP_EN cleared before the clock edge after EN fell"
end
if en_off_delay_s < 0 | en_off_delay_s > 5n | pump_en_dis_max_v > low
  let failures = failures + 1
  echo "ctrl: PUMP_EN not cleared at the clock edge after EN fell"
end
if sel_dis_min_v < high
  let failures = failures + 1
  echo "ctrl: tap lost while EN is low"
end

* READY rises at the edge (650 ns) that ends the first skipped cycle, the
* one decided with CMP low at 600 ns, and falls with EN
let ready_early_max_v = 99
let ready_on_min_v = -1
let ready_off_max_v = 99
let ready_delay_s = -1
meas tran ready_early_max_v max v(READY) from=20n to=645n
meas tran ready_on_min_v min v(READY) from=660n to=920n
meas tran ready_off_max_v max v(READY) from=935n to=1500n
meas tran ready_delay_s trig v(CLK) val=$&half rise=1 td=640n targ v(READY) val=$&half rise=1 td=600n
let ready_delay_ns = ready_delay_s * 1e9
if ready_early_max_v > low
  let failures = failures + 1
  echo "ctrl: READY before the first skipped cycle"
end
if ready_on_min_v < high | ready_delay_s < 0 | ready_delay_s > 5n
  let failures = failures + 1
  echo "ctrl: READY not set by the first skipped cycle"
end
if ready_off_max_v > low
  let failures = failures + 1
  echo "ctrl: READY not cleared by EN low"
end

* supply current, clocked with EN low and then static
let idd_clocked_a = 1
let idd_static_a = 1
meas tran idd_clocked_a avg i(VSUP) from=1050n to=1250n
meas tran idd_static_a avg i(VSUP) from=1400n to=1500n
let idd_clocked_ua = -idd_clocked_a * 1e6
let iq_ua = -idd_static_a * 1e6
let iq_na = iq_ua * 1e3

print vdd_v sel3_v sel_others_v pump_en_first_fall_v pump_en_off_max_v
print pump_en_delay_ns pump_en_on_v cmp_delay_ns pump_en_margin_ns
print pump_en_hold_min_v sel5_v sel_moved_v
print pump_en_kept_min_v en_off_delay_ns pump_en_dis_max_v sel_dis_min_v
print ready_early_max_v ready_on_min_v ready_off_max_v ready_delay_ns
print idd_clocked_ua iq_ua iq_na
print failures
.endc

.end
