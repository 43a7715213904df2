* ==============================================================================
* divider.inc  Tap thresholds and step response of a divider
* ==============================================================================
* Included inside .control after a run of eight 1 us slots, one code each,
* with VOUT stepping up at 520 ns into the slot and back at 950 ns, and the
* string current read through the source VOUT between 3.1 and 3.5 us.

* Samples sit 5 ns ahead of a clock edge, clear of comparator kickback. The
* settling error is taken 85 ns after the VOUT step.
let vth   = vector(8)
let taus  = vector(8)
let settles = vector(8)
let divider_failures = 0
let slot  = 0
while slot < 8
  let t_ratio = slot * 1e-6 + 505e-9
  let t_step  = slot * 1e-6 + 520e-9
  let t_final = slot * 1e-6 + 905e-9
  let t_late  = slot * 1e-6 + 605e-9
  let tap_low = -1
  let vout_low = -1
  let tap_high = -1
  let vout_high = -1
  let t_63 = -1
  let tap_late = -1
  meas tran tap_low   FIND v(tap)  AT=$&t_ratio > /dev/null
  meas tran vout_low  FIND v(vout) AT=$&t_ratio > /dev/null
  meas tran tap_high  FIND v(tap)  AT=$&t_final > /dev/null
  meas tran vout_high FIND v(vout) AT=$&t_final > /dev/null
  let tap_63 = tap_low + 0.632 * (tap_high - tap_low)
  meas tran t_63 WHEN v(tap)=$&tap_63 RISE=1 TD=$&t_step > /dev/null
  meas tran tap_late FIND v(tap) AT=$&t_late > /dev/null
  if (tap_low <= 0) | (vout_low <= 0) | (tap_high <= tap_low) | (vout_high <= vout_low) | (t_63 <= t_step) | (tap_late <= 0)
    let divider_failures = divider_failures + 1
  else
    let vth[slot]   = 1.2 * vout_low / tap_low
    let taus[slot]  = (t_63 - t_step) * 1e9
    let settles[slot] = 100 * (tap_high - tap_late) / (tap_high - tap_low)
  end
  let slot = slot + 1
end

* string current at code 3, drawn from the source
let i_vout = 1
meas tran i_vout AVG i(VOUT) FROM=3.1u TO=3.5u > /dev/null
if i_vout >= 0
  let divider_failures = divider_failures + 1
end
if divider_failures > 0
  echo "ERROR: $&divider_failures divider measures failed, figures withheld"
  quit 1
end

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
