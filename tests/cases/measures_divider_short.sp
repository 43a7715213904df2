measures test: Run ends at 5 us

* ==============================================================================
* measures_divider_short.sp  Run ends at 5 us
* ==============================================================================
* Codes 5 to 7 have no samples.

VOUT   vout_src 0 PULSE(4.0 4.05 520n 1n 1n 429n 1u)
ROUT   vout_src vout 1
RLOAD  vout     0    1meg

* Code k trips at 3.6 + 0.1 k V, so the tap is VOUT times 1.2 / (3.6 + 0.1 k)
BRATIO target 0 V = v(vout) * 1.2 / (3.6 + 0.1 * floor(time / 1u))

* 5 ns time constant, 20 ns in slot 2
BTAU   0 tap I = (v(target) - v(tap)) / ((time > 2u && time < 3u) ? 20k : 5k)
CTAP   tap 0 1p

.tran 0.2n 5u

.control
run
.include bench/divider.inc
.endc

.end
