measures test: Three frequencies

* ==============================================================================
* measures_cap_sweep.sp  Three frequencies
* ==============================================================================
* The run holds three frequency points.

VS   src  0    DC 4.0 AC 1
RS   src  out  1
C1   out  0    47p
C2   out  0    0.5p

.ac lin 3 1meg 3meg

.control
run
set c_source = vs
let c_freq = 1e6
.include bench/capacitance.inc
print c_pf
.endc

.end
