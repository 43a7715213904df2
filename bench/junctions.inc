* ==============================================================================
* junctions.inc  Stage junction forward bias and device voltage
* ==============================================================================
* Included inside .control after window_start and window_stop are set, with
* the stage instances in st1 and st2 and their ports in in1, out1, in2, out2.
* Every n+ region of a stage lies in its p-well and every p+ region in its
* n-well, so each junction is one of the differences below.

let fwd = -10
let vdev = 0
foreach stage 1 2
  if $stage = 1
    set st = $st1
    set in = $in1
    set out = $out1
  else
    set st = $st2
    set in = $in2
    set out = $out2
  end

  * n+ in the p-well, p+ in the n-well
  foreach node fa fb ra rb qa qb
    let dv = v({$st}.pw) - v({$st}.{$node})
    meas tran peak max dv from=$&window_start to=$&window_stop
    if peak > fwd
      let fwd = peak
    end
    let dv = v({$st}.{$node}) - v({$st}.nw)
    meas tran peak max dv from=$&window_start to=$&window_stop
    if peak > fwd
      let fwd = peak
    end
  end

  * ports against the wells, and the wells against each other. No n+ region
  * of the p-well sits on OUT, because the start-up clamp is in the substrate.
  let ports = vector(3)
  let dv = v({$st}.pw) - v($in)
  meas tran peak max dv from=$&window_start to=$&window_stop
  let ports[0] = peak
  let dv = v($out) - v({$st}.nw)
  meas tran peak max dv from=$&window_start to=$&window_stop
  let ports[1] = peak
  let dv = v({$st}.pw) - v({$st}.nw)
  meas tran peak max dv from=$&window_start to=$&window_stop
  let ports[2] = peak
  if vecmax(ports) > fwd
    let fwd = vecmax(ports)
  end

  * largest voltage between any two terminals, wells included
  let top = v({$st}.nw)
  let bottom = v({$st}.pw)
  foreach node fa fb
    let top = (top + v({$st}.{$node}) + abs(top - v({$st}.{$node})))/2
    let bottom = (bottom + v({$st}.{$node}) - abs(bottom - v({$st}.{$node})))/2
  end
  let top = (top + v($in) + abs(top - v($in)))/2
  let bottom = (bottom + v($in) - abs(bottom - v($in)))/2
  let top = (top + v($out) + abs(top - v($out)))/2
  let bottom = (bottom + v($out) - abs(bottom - v($out)))/2
  let dv = top - bottom
  meas tran peak max dv from=$&window_start to=$&window_stop
  if peak > vdev
    let vdev = peak
  end
end
let fwd_max_v = fwd
let vdev_max_v = vdev
