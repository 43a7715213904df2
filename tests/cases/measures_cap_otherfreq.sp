measures test: Run at another frequency

* ==============================================================================
* measures_cap_otherfreq.sp  Run at another frequency
* ==============================================================================
* The run is at 2 MHz, not at c_freq.

VS   src  0    DC 4.0 AC 1
RS   src  out  1
C1   out  0    47p
C2   out  0    0.5p

.ac lin 1 2meg 2meg

.control
run
set c_source = vs
let c_freq = 1e6
.include bench/capacitance.inc
print c_pf
.endc

.end
