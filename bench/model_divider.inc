* ==============================================================================
* model_divider.inc  Divider ratio of every code and string current
* ==============================================================================
* Included inside .control after run, with the string fed from VDIV at node
* vdiv, the selected tap at node tapd, each code's reading time in code_at
* (eight entries, by code), and the string read over string_from to
* string_to, quoted text as in model_idle.inc. A measure that fails adds to
* failures.

let vdiv_v = -1
let istring = 1
meas tran vdiv_v find v(vdiv) at=$string_from
meas tran istring avg i(VDIV) from=$string_from to=$string_to
let istring = -istring
if (vdiv_v <= 0) | (istring <= 0)
  let failures = failures + 1
end

foreach code 0 1 2 3 4 5 6 7
  let m = -1
  let t_code = code_at[$code]
  meas tran m find v(tapd) at=$&t_code
  if m <= 0
    let failures = failures + 1
  end
  let ratio_$code = m / vdiv_v
end
