measures test: Known thresholds, slowest code 2

* ==============================================================================
* measures_divider_known.sp  Known thresholds, slowest code 2
* ==============================================================================
* Thresholds 3.6 to 4.3 V in 0.1 V steps, one code a slot; the slowest tap (20 ns) is code 2.

VOUT   vout_src 0 PULSE(4.0 4.05 520n 1n 1n 429n 1u)
ROUT   vout_src vout 1
RLOAD  vout     0    1meg

* Code k trips at 3.6 + 0.1 k V, so the tap is VOUT times 1.2 / (3.6 + 0.1 k)
BRATIO target 0 V = v(vout) * 1.2 / (3.6 + 0.1 * floor(time / 1u))

* 5 ns time constant, 20 ns in slot 2
BTAU   0 tap I = (v(target) - v(tap)) / ((time > 2u && time < 3u) ? 20k : 5k)
CTAP   tap 0 1p

.tran 0.2n 8u

.control
run
.include bench/divider.inc
.endc

.end
