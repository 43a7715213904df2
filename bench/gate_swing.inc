* ==============================================================================
* gate_swing.inc  Smallest plate-edge swing of the gate-drive pairs
* ==============================================================================
* Included inside .control with the stages list of junctions.inc, each
* stage's A plate in the list plates, and swing_start and swing_stop. At
* every CLK edge where the plates move, each node of a pair is read peak to
* peak from 1 ns before the edge to 45 ns after it, the whole half period:
* at start-up a plate carries its whole flying capacitor and settles over
* some 20 ns. The node that moves away from the pair's rail is free, so the
* larger of the two is the pair's swing. It is taken over the plate's own
* swing, which is VDD once the plate settles, so that ringing of the plate on
* the bond wires does not count: C over C plus the node load. A skipped cycle
* moves no plate and is passed over. CLK edges fall on 10 ns + k 50 ns.

let swing_min = 10
let swing_edges = 0
let swing_failures = 0

* An edge after the run would read as a skipped cycle, so the window is
* checked first, with 1 ps for rounding of the stop time
if (swing_start < 0) | (swing_stop <= swing_start) | (swing_stop > vecmax(time) + 1e-12)
  let swing_failures = swing_failures + 1
end
let index = 0
repeat $#stages
  let index = index + 1
  set st = $stages[$&index]
  set plate = $plates[$&index]
  let edge = ceil((swing_start - 9e-9)/50e-9)
  let edge_last = floor((swing_stop - 55e-9)/50e-9)
  while edge <= edge_last
    let from = 10e-9 + 50e-9*edge - 1e-9
    let to = from + 46e-9
    let plate_pp = -1
    meas tran plate_pp pp v($plate) from=$&from to=$&to
    if plate_pp < 0
      let swing_failures = swing_failures + 1
    end
    if plate_pp > 0.5
      let swing_edges = swing_edges + 1
      foreach pair g h
        let ppa = -1
        let ppb = -1
        meas tran ppa pp v({$st}.{$pair}a) from=$&from to=$&to
        meas tran ppb pp v({$st}.{$pair}b) from=$&from to=$&to
        if (ppa < 0) | (ppb < 0)
          let swing_failures = swing_failures + 1
        end
        let free = (ppa + ppb + abs(ppa - ppb))/(2*plate_pp)
        if free < swing_min
          let swing_min = free
        end
      end
    end
    let edge = edge + 1
  end
end
if (swing_failures > 0) | (swing_edges = 0)
  echo "ERROR: gate-drive pair swing not measured, figures withheld"
  quit 1
end
let swing_min_pct = 100*swing_min
