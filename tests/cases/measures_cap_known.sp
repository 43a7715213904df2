measures test: Known capacitance

* ==============================================================================
* measures_cap_known.sp  Known capacitance
* ==============================================================================
* 47.5 pF in two capacitors, driven at 1 MHz.

VS   src  0    DC 4.0 AC 1
RS   src  out  1
C1   out  0    47p
C2   out  0    0.5p

.ac lin 1 1meg 1meg

.control
run
set c_source = vs
let c_freq = 1e6
.include bench/capacitance.inc
print c_pf
.endc

.end
