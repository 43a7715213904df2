* ==============================================================================
* code_means.inc  Mean output of each trim code over whole skip periods
* ==============================================================================
* Included inside .control with the output in vo, PUMP_EN in pump, its
* threshold in half_rail, and each code's window in code_from and code_to
* (eight entries, by code). Each code is averaged from its first burst start
* to its last, so that the output capacitors hold the same charge at both
* ends. A code without a whole skip period in its window stops the bench.

let codes = vector(8)
let short = 0
foreach code 0 1 2 3 4 5 6 7
  let from = code_from[$code]
  let to = code_to[$code]
  let first = -1
  let last = -1
  meas tran first when pump=$&half_rail rise=1 from=$&from to=$&to
  meas tran last when pump=$&half_rail rise=last from=$&from to=$&to
  if (first < 0) | (last - first < 0.3e-6)
    let short = short + 1
  else
    let vcode = -1
    meas tran vcode avg vo from=$&first to=$&last
    if vcode < 0
      let short = short + 1
    end
    let codes[$code] = vcode
  end
end
if short > 0
  echo "ERROR: $&short codes without a whole skip period or a mean, figures withheld"
  quit 1
end
let steps = codes[1,7] - codes[0,6]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let vout_code0 = codes[0]
let vout_code1 = codes[1]
let vout_code2 = codes[2]
let vout_code3 = codes[3]
let vout_code4 = codes[4]
let vout_code5 = codes[5]
let vout_code6 = codes[6]
let vout_code7 = codes[7]
