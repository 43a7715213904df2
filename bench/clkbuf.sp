ccp plate driver: two ccp_clkbuf on the plates of one ccp_stage

* ==============================================================================
* clkbuf.sp  Plate edges and rest current of the plate driver
* ==============================================================================

.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
.include bench/supply.inc

* Eight pumped cycles, then the phases stop with PA low and PB high, as P1 and
* P2 do while the pump skips
VPA  PAS 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n 8)
VPB  PBS 0 PULSE({vdd} 0 10n 1n 1n 49n 100n 8)
XBA  PAS 0 0 VDRV VDRV PA  sky130_fd_sc_hd__buf_2
XBB  PBS 0 0 VDRV VDRV PB  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
* rail ammeters of each driver
VIA  VDD  VDDA 0
VIB  VDD  VDDB 0
VGA  VSSA VSSI 0
VGB  VSSB VSSI 0
XA   PA CKA VDDA VSSA ccp_clkbuf
XB   PB CKB VDDB VSSB ccp_clkbuf

* ------------------------------------------------------------------------------
* Stage and load
* ------------------------------------------------------------------------------
.include netlist/ccp_stage.spice
XS   VDD VDD OUT OUT VDD OUT VDD OUT CKA CKB PA VDD VSSI ccp_stage
IL   OUT VSSI 20u
CL   OUT VSSI 50p

* Started near the open-loop output, wells on their rails
.ic v(OUT)={2*vdd-0.15} v(xs.pw)={vdd-0.15} v(xs.nw)={2*vdd}
.save v(PA) v(PB) v(CKA) v(CKB) v(VDD) v(VSSI) v(OUT)
+     i(VIA) i(VIB) i(VGA) i(VGB)

.control
tran 10p 1.2u

* ------------------------------------------------------------------------------
* Plate edges
* ------------------------------------------------------------------------------
* The last four cycles are measured. Every measure starts from -1, so a
* missing edge voids the run.
let vplate = v(VDD) - v(VSSI)
meas tran vrail avg vplate from=400n to=800n
let v10 = 0.1*vrail
let v50 = 0.5*vrail
let v90 = 0.9*vrail
let vin = 0.5*vsupply
let failures = 0
let edge_min = 1
let edge_max = 0
let rise_delay = 0
let fall_delay = 0

foreach side A B
  let pv = v(CK$side) - v(VSSI)
  let k = 1
  while k <= 4
    let trise = -1
    let tfall = -1
    let tin_fall = -1
    let tin_rise = -1
    let tout_rise = -1
    let tout_fall = -1
    meas tran trise trig pv val=$&v10 rise=$&k td=400n targ pv val=$&v90 rise=$&k td=400n
    meas tran tfall trig pv val=$&v90 fall=$&k td=400n targ pv val=$&v10 fall=$&k td=400n
    meas tran tin_fall  when v(P$side)=$&vin fall=$&k td=400n
    meas tran tin_rise  when v(P$side)=$&vin rise=$&k td=400n
    meas tran tout_rise when pv=$&v50 rise=1 td=$&tin_fall
    meas tran tout_fall when pv=$&v50 fall=1 td=$&tin_rise
    if (trise <= 0) | (tfall <= 0) | (tin_fall <= 0) | (tin_rise <= 0) | (tout_rise <= 0) | (tout_fall <= 0)
      echo "ERROR: edge $&k missing on CK$side"
      let failures = failures + 1
    end
    compose edges values $&trise $&tfall $&edge_min
    let edge_min = vecmin(edges)
    compose edges values $&trise $&tfall $&edge_max
    let edge_max = vecmax(edges)
    let delay = tout_rise - tin_fall
    compose delays values $&rise_delay $&delay
    let rise_delay = vecmax(delays)
    let delay = tout_fall - tin_rise
    compose delays values $&fall_delay $&delay
    let fall_delay = vecmax(delays)
    let k = k + 1
  end
end

* ------------------------------------------------------------------------------
* Rest current
* ------------------------------------------------------------------------------
* The phases are stopped and the plates parked, CKA high and CKB low. The load still
* discharges the flying capacitors, and that plate current passes through one
* rail of each driver, so the smaller rail current is the driver's own.
foreach side A B
  let vdd_side = i(VI$side)
  let vss_side = i(VG$side)
  meas tran rest_vdd avg vdd_side from=1.0u to=1.2u
  meas tran rest_vss avg vss_side from=1.0u to=1.2u
  let rest_$side = rest_vdd
  if rest_vss < rest_vdd
    let rest_$side = rest_vss
  end
end
meas tran park_a min v(CKA) from=1.0u to=1.2u
meas tran park_b max v(CKB) from=1.0u to=1.2u
if (park_a < v90) | (park_b > v10)
  echo "ERROR: plates not parked at rest"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failures > 0
  echo "ERROR: $&failures checks failed, figures withheld"
  quit 1
end
let edge_min_ns   = 1e9*edge_min
let edge_max_ns   = 1e9*edge_max
let rise_delay_ns = 1e9*rise_delay
let fall_delay_ns = 1e9*fall_delay
let rest_na = 1e9*rest_a
if rest_b > rest_a
  let rest_na = 1e9*rest_b
end
print edge_min_ns edge_max_ns rise_delay_ns fall_delay_ns rest_na
.endc

.end
