* ==============================================================================
* junctions.inc  Stage junction forward bias and device voltages
* ==============================================================================
* Included inside .control after window_start and window_stop are set, with
* the stage instances in the list stages, their input and output nodes in ins
* and outs, and the IP's ground node in gnd. Every n+ region of a stage's 5 V
* devices but the clamp's lies in its p-well and every p+ region in its
* n-well, so each junction is one of the differences below.

let fwd = -10
let vgate = 0
let vjunction = 0
let failures = 0

* A meas over a window with no data reads 0, so the window is checked first,
* with 1 ps for rounding of the stop time
if (window_start < 0) | (window_stop <= window_start) | (window_stop > vecmax(time) + 1e-12)
  let failures = failures + 1
end
set devices = ( )
let index = 0
repeat $#stages
  let index = index + 1
  set st = $stages[$&index]
  set in = $ins[$&index]
  set out = $outs[$&index]

  * n+ in the p-well
  foreach node fa fb ra rb qa qb ga gb
    unlet dv
    let dv = v({$st}.pw) - v({$st}.{$node})
    let peak = -100
    meas tran peak max dv from=$&window_start to=$&window_stop
    if peak < -99
      let failures = failures + 1
    end
    if peak > fwd
      let fwd = peak
    end
  end

  * p+ in the n-well
  foreach node fa fb ra rb qa qb ha hb
    unlet dv
    let dv = v({$st}.{$node}) - v({$st}.nw)
    let peak = -100
    meas tran peak max dv from=$&window_start to=$&window_stop
    if peak < -99
      let failures = failures + 1
    end
    if peak > fwd
      let fwd = peak
    end
  end

  * ports against the wells, the wells against each other and the deep
  * n-well against the substrate. No n+ region of the p-well sits on OUT,
  * because the start-up clamp is in the substrate.
  foreach pair 1 2 3 4
    unlet dv
    if $pair = 1
      let dv = v({$st}.pw) - v($in)
    end
    if $pair = 2
      let dv = v($out) - v({$st}.nw)
    end
    if $pair = 3
      let dv = v({$st}.pw) - v({$st}.nw)
    end
    if $pair = 4
      let dv = v($gnd) - v({$st}.nw)
    end
    let peak = -100
    meas tran peak max dv from=$&window_start to=$&window_stop
    if peak < -99
      let failures = failures + 1
    end
    if peak > fwd
      let fwd = peak
    end
  end

  * Every 5 V MOS of the stage as drain, gate, source and body. The 1.8 V
  * replica clock logic sits between VDD and ground and is left out.
  set devices = ( $devices {$st}.fa {$st}.gb $in {$st}.pw   {$st}.fb {$st}.ga $in {$st}.pw
+                 {$st}.fa {$st}.hb $out {$st}.nw  {$st}.fb {$st}.ha $out {$st}.nw
+                 {$st}.ga {$st}.gb $in {$st}.pw   {$st}.gb {$st}.ga $in {$st}.pw
+                 {$st}.ha {$st}.hb $out {$st}.nw  {$st}.hb {$st}.ha $out {$st}.nw
+                 $in $in $out $gnd
+                 {$st}.ra {$st}.rb $in {$st}.pw   {$st}.rb {$st}.ra $in {$st}.pw
+                 {$st}.ra {$st}.rb {$st}.nw {$st}.nw  {$st}.rb {$st}.ra {$st}.nw {$st}.nw
+                 {$st}.qa {$st}.qb {$st}.pw {$st}.pw  {$st}.qb {$st}.qa {$st}.pw {$st}.pw
+                 {$st}.qa {$st}.qb $out {$st}.nw  {$st}.qb {$st}.qa $out {$st}.nw )

  * reverse voltage of the deep n-well over the substrate
  unlet dv
  let dv = v({$st}.nw) - v($gnd)
  let peak = -100
  meas tran peak max dv from=$&window_start to=$&window_stop
  if peak < -99
    let failures = failures + 1
  end
  if peak > vjunction
    let vjunction = peak
  end
end

* The device loops run outside the stage loop, because ngspice reads the
* count of a nested repeat before the list it counts is set.
* gate oxide: gate against drain, source and body
let terminal = 0
repeat $#devices
  let terminal = terminal + 1
  if terminal % 4 = 2
    let gate = terminal
    foreach offset -1 1 2
      let other = terminal + $offset
      unlet dv
      let dv = abs(v($devices[$&gate]) - v($devices[$&other]))
      let peak = -100
      meas tran peak max dv from=$&window_start to=$&window_stop
      if peak < -99
        let failures = failures + 1
      end
      if peak > vgate
        let vgate = peak
      end
    end
  end
end

* drain junction: drain and source against body, and drain against source
let terminal = 0
repeat $#devices
  let terminal = terminal + 1
  if terminal % 4 = 1
    let drain = terminal
    let source = terminal + 2
    let body = terminal + 3
    foreach pair 1 2 3
      unlet dv
      if $pair = 1
        let dv = abs(v($devices[$&drain]) - v($devices[$&body]))
      end
      if $pair = 2
        let dv = abs(v($devices[$&source]) - v($devices[$&body]))
      end
      if $pair = 3
        let dv = abs(v($devices[$&drain]) - v($devices[$&source]))
      end
      let peak = -100
      meas tran peak max dv from=$&window_start to=$&window_stop
      if peak < -99
        let failures = failures + 1
      end
      if peak > vjunction
        let vjunction = peak
      end
    end
  end
end

if failures > 0
  echo "ERROR: $&failures junction or device measures failed, figures withheld"
  quit 1
end
let fwd_max_v = fwd
let vgate_max_v = vgate
let vjunction_max_v = vjunction
