measures test: Inductive load

* ==============================================================================
* measures_cap_inductive.sp  Inductive load
* ==============================================================================
* 1 mH draws a current of the opposite sign to a capacitor's.

VS   src  0    DC 4.0 AC 1
RS   src  out  1
L1   out  0    1m

.ac lin 1 1meg 1meg

.control
run
set c_source = vs
let c_freq = 1e6
.include bench/capacitance.inc
print c_pf
.endc

.end
