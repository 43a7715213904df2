* ==============================================================================
* model_levels.inc  Stage currents and reverse charge at each level
* ==============================================================================
* Included inside .control after run, with the stage numbers in stage_numbers
* and the windows of the three levels starting at level_from, level_pitch
* apart, each level_length long. Stage k pumps from VIN<k> into VOUT<k>
* through the ammeters VI<k>A, VI<k>B, VO<k>A and VO<k>B, its plate drivers
* draw from VD<k> and the clock path from VDG. A measure that fails leaves
* its -1e30 in place and adds to failures.

foreach level 1 2 3
  let start = level_from + ($level - 1)*level_pitch
  let stop = start + level_length

  * a window past the end of the run would average to zero, not fail
  if stop > vecmax(time) + 1e-12
    let failures = failures + 1
  end

  * forward currents of each stage
  foreach stage $stage_numbers
    let m = -1e30
    meas tran m avg i(VOUT{$stage}) from=$&start to=$&stop
    let iout{$stage}_$level = m
    let m_out = m

    let m = -1e30
    let ineg = -i(VIN{$stage})
    meas tran m avg ineg from=$&start to=$&stop
    let iin{$stage}_$level = m
    let m_in = m

    let m = -1e30
    let ineg = -i(VD{$stage})
    meas tran m avg ineg from=$&start to=$&stop
    let idrv{$stage}_$level = m
    compose found values m_out m_in m
    if vecmin(found) < -1e29
      let failures = failures + 1
    end

    * reverse charge of the four main switches
    let irev = (abs(i(VI{$stage}A)) - i(VI{$stage}A))/2 + (abs(i(VI{$stage}B)) - i(VI{$stage}B))/2
    let irev = irev + (abs(i(VO{$stage}A)) - i(VO{$stage}A))/2 + (abs(i(VO{$stage}B)) - i(VO{$stage}B))/2
    let m = -1e30
    meas tran m integ irev from=$&start to=$&stop
    if m < -1e29
      let failures = failures + 1
    end
    let qrev{$stage}_$level = m
  end

  * clock path
  let m = -1e30
  let ineg = -i(VDG)
  meas tran m avg ineg from=$&start to=$&stop
  if m < -1e29
    let failures = failures + 1
  end
  let iclk_$level = m
end
