* ==============================================================================
* mim.inc  Largest voltage across a MIM capacitor
* ==============================================================================
* Included inside .control with the stages list of junctions.inc, each
* stage's plates in the lists plates_a and plates_b, the node pairs of the
* other capacitors (divider, reservoir) in the list mims, and window_start
* and window_stop. The kit's MIM model is valid to 5.0 V.

let mim_max = -1
let mim_failures = 0
if (window_start < 0) | (window_stop <= window_start) | (window_stop > vecmax(time) + 1e-12)
  let mim_failures = mim_failures + 1
end
let mim_pairs = $#mims
if mim_pairs % 2 = 1
  echo "ERROR: the list mims holds an odd number of nodes, figures withheld"
  quit 1
end

* every stage capacitor: flying, gate-drive pairs and replicas
set mim_nodes = ( $mims )
let index = 0
repeat $#stages
  let index = index + 1
  set st = $stages[$&index]
  set pa = $plates_a[$&index]
  set pb = $plates_b[$&index]
  set mim_nodes = ( $mim_nodes {$st}.fa $pa {$st}.fb $pb {$st}.ga $pa {$st}.gb $pb
+                   {$st}.ha $pa {$st}.hb $pb {$st}.ra {$st}.rxb {$st}.rb {$st}.ryb
+                   {$st}.qa {$st}.rx {$st}.qb {$st}.ry )
end

* Read outside the stage loop, because ngspice reads the count of a nested
* repeat before the list it counts is set
let terminal = 0
repeat $#mim_nodes
  let terminal = terminal + 1
  if terminal % 2 = 1
    let other = terminal + 1
    unlet dv
    let dv = abs(v($mim_nodes[$&terminal]) - v($mim_nodes[$&other]))
    let peak = -1
    meas tran peak max dv from=$&window_start to=$&window_stop
    if peak < 0
      let mim_failures = mim_failures + 1
    end
    if peak > mim_max
      let mim_max = peak
    end
  end
end
if (mim_failures > 0) | (mim_max < 0)
  echo "ERROR: MIM voltage not measured, figures withheld"
  quit 1
end
let mim_max_v = mim_max
