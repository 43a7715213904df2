* ==============================================================================
* junctions.inc  Largest stage junction forward bias, control lines
* ==============================================================================
* Included inside .control after window_start and window_stop are set. It
* covers the flying nodes against both wells, p-well against deep n-well, and
* each p-well against its stage input and each n-well against its output.

let fwd = -10
foreach st xtop.xs1 xtop.xs2
  foreach node fa fb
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
  let dv = v({$st}.pw) - v({$st}.nw)
  meas tran peak max dv from=$&window_start to=$&window_stop
  if peak > fwd
    let fwd = peak
  end
end
let dv = v(xtop.xs1.pw) - v(VDD)
meas tran peak max dv from=$&window_start to=$&window_stop
if peak > fwd
  let fwd = peak
end
let dv = v(xtop.xs2.pw) - v(xtop.vmid)
meas tran peak max dv from=$&window_start to=$&window_stop
if peak > fwd
  let fwd = peak
end
let dv = v(xtop.vmid) - v(xtop.xs1.nw)
meas tran peak max dv from=$&window_start to=$&window_stop
if peak > fwd
  let fwd = peak
end
let dv = v(VOUT) - v(xtop.xs2.nw)
meas tran peak max dv from=$&window_start to=$&window_stop
if peak > fwd
  let fwd = peak
end
let fwd_max_v = fwd
