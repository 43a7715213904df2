* ==============================================================================
* gate_drive.inc  Smallest gate drive of the main switches
* ==============================================================================
* Included inside .control with the stages, ins and outs lists of
* junctions.inc, the IP's ground in gnd, and drive_start and drive_stop, in a
* pump that runs every cycle. The NMOS switches see the high one of GA and GB
* over IN, the PMOS switches OUT over the low one of HA and HB. Each half
* period is read in its settled part, 25 to 45 ns after the clock edge, so the
* plate edges themselves are not counted. CLK edges fall on 10 ns + k 50 ns.

unlet rail
let rail = v(VDD) - v($gnd)
let drive_min = 10
let drive_failures = 0

* A meas over a window with no data reads 0, so the window is checked first,
* with 1 ps for rounding of the stop time
if (drive_start < 0) | (drive_stop <= drive_start) | (drive_stop > vecmax(time) + 1e-12)
  let drive_failures = drive_failures + 1
end
let index = 0
repeat $#stages
  let index = index + 1
  set st = $stages[$&index]
  set in = $ins[$&index]
  set out = $outs[$&index]

  * A failed let keeps the old vector, so the last stage's are dropped first
  unlet ghigh hlow gdrive hdrive drive
  let ghigh = (v({$st}.ga) + v({$st}.gb) + abs(v({$st}.ga) - v({$st}.gb)))/2
  let hlow = (v({$st}.ha) + v({$st}.hb) - abs(v({$st}.ha) - v({$st}.hb)))/2
  let gdrive = (ghigh - v($in))/rail
  let hdrive = (v($out) - hlow)/rail
  let drive = (gdrive + hdrive - abs(gdrive - hdrive))/2
  let half_cycle = ceil((drive_start - 10e-9)/50e-9)
  let half_last = floor((drive_stop - 55e-9)/50e-9)
  while half_cycle <= half_last
    let from = 10e-9 + 50e-9*half_cycle + 25e-9
    let to = from + 20e-9
    let low = 100
    meas tran low min drive from=$&from to=$&to
    if low > 99
      let drive_failures = drive_failures + 1
    end
    if low < drive_min
      let drive_min = low
    end
    let half_cycle = half_cycle + 1
  end
end
if (drive_failures > 0) | (drive_min > 9)
  echo "ERROR: gate drive not measured, figures withheld"
  quit 1
end
let drive_min_pct = 100*drive_min
