* ==============================================================================
* pump.inc  Open-loop output, reverse charge, plate edges and supply
* ==============================================================================
* Included inside .control after run, with window_start and window_stop, the
* switch ammeters in the list switches, the stage numbers in stage_numbers
* (replica ammeters VR<n>I and VR<n>O, input ammeters VI<n>A and VI<n>B), the
* plates that rise at the first phase change in rising and those that fall
* in falling, and the lists of junctions.inc, gate_swing.inc, gate_drive.inc
* and mim.inc.

* ------------------------------------------------------------------------------
* Open-loop output
* ------------------------------------------------------------------------------
let vo = v(VOUT) - v(VSSI)
let window_half = (window_start + window_stop)/2
meas tran vout_open avg vo from=$&window_start to=$&window_stop
meas tran vh1 avg vo from=$&window_start to=$&window_half
meas tran vh2 avg vo from=$&window_half to=$&window_stop
let drift_mv = 1000*abs(vh2 - vh1)

* ------------------------------------------------------------------------------
* Forward and reverse charge of every switch
* ------------------------------------------------------------------------------
let worst = 0
foreach sw $switches
  let isw = i($sw)
  let ifwd = (abs(isw) + isw)/2
  let irev = (abs(isw) - isw)/2
  meas tran qf integ ifwd from=$&window_start to=$&window_stop
  meas tran qr integ irev from=$&window_start to=$&window_stop
  let pct = 100*qr/qf
  if pct > worst
    let worst = pct
  end
end
let reverse_pct = worst

* ------------------------------------------------------------------------------
* Well charge against packet charge
* ------------------------------------------------------------------------------
* Everything that holds the wells is drawn through the replica pins. Each
* stage's replica charge (both pins, either direction) is set against the
* forward charge of its input switches.
let well = 0
foreach stage $stage_numbers
  let ir = abs(i(VR{$stage}I)) + abs(i(VR{$stage}O))
  let ip = i(VI{$stage}A) + i(VI{$stage}B)
  let ipf = (abs(ip) + ip)/2
  meas tran qw integ ir from=$&window_start to=$&window_stop
  meas tran qp integ ipf from=$&window_start to=$&window_stop
  let pct = 100*qw/qp
  if pct > well
    let well = pct
  end
end
let well_pct = well

* ------------------------------------------------------------------------------
* Plate edges and crossings on the stage plates
* ------------------------------------------------------------------------------
* Every measure starts from -1, so a missing edge voids the run.
let vplate = v(VDD) - v(VSSI)
meas tran vrail avg vplate from=$&window_start to=$&window_stop
let v10 = 0.1*vrail
let v50 = 0.5*vrail
let v90 = 0.9*vrail
let edge_min = 1
let edge_max = 0
let missing = 0
foreach plate $rising $falling
  let pv = v($plate) - v(VSSI)
  let trise = -1
  let tfall = -1
  meas tran trise trig pv val=$&v10 rise=1 td=$&window_start targ pv val=$&v90 rise=1 td=$&window_start
  meas tran tfall trig pv val=$&v90 fall=1 td=$&window_start targ pv val=$&v10 fall=1 td=$&window_start
  if (trise <= 0) | (tfall <= 0)
    let missing = missing + 1
  end
  compose edges values $&trise $&tfall $&edge_min
  let edge_min = vecmin(edges)
  compose edges values $&trise $&tfall $&edge_max
  let edge_max = vecmax(edges)
end

* Spread of the plate crossings at each phase change: at the first the
* plates of rising go up and those of falling down, at the second the other
* way round. A plate that goes down is read inverted about the rail, so that
* every plate is found on a rising crossing of half the rail.
let rising_count = $#rising
let crossing = 0
foreach edge 1 2
  let first_cross = 1
  let last_cross = 0
  let index = 0
  foreach plate $rising $falling
    let index = index + 1
    let goes_up = index <= rising_count
    if $edge = 2
      let goes_up = 1 - goes_up
    end
    let pv = v($plate) - v(VSSI)
    if goes_up = 0
      let pv = vrail - pv
    end
    let tc = -1
    meas tran tc when pv=$&v50 rise=1 from=$&window_start
    if tc <= 0
      let missing = missing + 1
    end
    compose times values $&tc $&first_cross
    let first_cross = vecmin(times)
    compose times values $&tc $&last_cross
    let last_cross = vecmax(times)
  end
  let spread = last_cross - first_cross
  if spread > crossing
    let crossing = spread
  end
end
if missing > 0
  echo "ERROR: $&missing plate edges missing, figures withheld"
  quit 1
end
let crossing_ns = 1e9*crossing
let edge_min_ns = 1e9*edge_min
let edge_max_ns = 1e9*edge_max

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
let isup = -i(VSUP)
meas tran ipeak max isup from=$&window_start to=$&window_stop
meas tran iavg avg isup from=$&window_start to=$&window_stop
meas tran vrail_min min vplate from=$&window_start to=$&window_stop
let ipeak_ma = 1e3*ipeak
let idd_ua = 1e6*iavg

* ------------------------------------------------------------------------------
* Junctions, device, gate-drive and MIM voltages
* ------------------------------------------------------------------------------
.include bench/junctions.inc
set plates = ( $plates_a )
let swing_start = window_start
let swing_stop = window_stop
.include bench/gate_swing.inc
let drive_start = window_start
let drive_stop = window_stop
.include bench/gate_drive.inc
.include bench/mim.inc
