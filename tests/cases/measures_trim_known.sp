* measures test: trim code means, smallest step low, largest step low
* ==============================================================================
* measures_trim_known.sp  Trim code means over whole skip periods
* ==============================================================================
* Levels step every 1 us by code; a 0.1 V triangle rides on them, its period
* 200 ns, and PUMP_EN rises at the start of each period, so every code's mean
* over whole periods is its level plus 0.05 V. The smallest step (90 mV) is
* from code 0 to 1, the largest (120 mV) from code 1 to 2.

VLEVEL level 0 PWL(0 3.69 1u 3.69 1.001u 3.78 2u 3.78 2.001u 3.90 3u 3.90 3.001u 4.00 4u 4.00 4.001u 4.10 5u 4.10 5.001u 4.205 6u 4.205 6.001u 4.31 7u 4.31 7.001u 4.41)
VRIPPLE out level PULSE(0 0.1 100n 100n 100n 1p 200n)
VPUMP pumpen 0 PULSE(0 1.8 100n 1n 1n 20n 200n)
R1 out 0 1k
R2 pumpen 0 1k
.tran 1n 8u
.control
run
let vo = v(out)
let pump = v(pumpen)
let half_rail = 0.9
let code_from = vector(8)*1e-6 + 50e-9
let code_to = vector(8)*1e-6 + 1e-6
.include bench/code_means.inc
print vout_code0 vout_code1 vout_code7 step_min step_max
.endc
.end
