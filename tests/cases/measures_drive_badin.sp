measures test: gate drive, stage 2 input on an unknown node

* ==============================================================================
* measures_drive_badin.sp  Gate drive with an unknown input node
* ==============================================================================
* The input of stage 2 names a node that the circuit does not have.

.include tests/cases/measures_stages.spice

VDD  vdd 0 1.8
VMID mid 0 3.6
VTOP top 0 5.4
VSS  vss 0 0
XS1  vss measures_drive ga_swing=1.62 gb_swing=1.71 ha_swing=1.71 hb_swing=1.71
XS2  vss measures_drive base=3.6 top=5.4 ga_swing=1.71 gb_swing=1.71 ha_swing=1.71 hb_swing=1.71

.tran 0.1n 400n

.control
run
set stages = ( xs1 xs2 )
set ins = ( vdd midx )
set outs = ( mid top )
set gnd = vss
let drive_start = 100e-9
let drive_stop = 400e-9
.include bench/gate_drive.inc
print drive_min_pct
.endc
.end
