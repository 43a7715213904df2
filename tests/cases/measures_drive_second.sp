measures test: gate drive, worst in stage 2

* ==============================================================================
* measures_drive_second.sp  Known gate drive, worst in stage 2
* ==============================================================================
* Stage 1 drives its switches with 95 % of VDD, stage 2 with 90 % (HB).

.include tests/cases/measures_stages.spice

VDD  vdd 0 1.8
VMID mid 0 3.6
VTOP top 0 5.4
VSS  vss 0 0
XS1  vss measures_drive ga_swing=1.71 gb_swing=1.71 ha_swing=1.71 hb_swing=1.71
XS2  vss measures_drive base=3.6 top=5.4 ga_swing=1.71 gb_swing=1.71 ha_swing=1.71 hb_swing=1.62

.tran 0.1n 400n

.control
run
set stages = ( xs1 xs2 )
set ins = ( vdd mid )
set outs = ( mid top )
set gnd = vss
let drive_start = 100e-9
let drive_stop = 400e-9
.include bench/gate_drive.inc
print drive_min_pct
.endc
.end
