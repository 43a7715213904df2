* ==============================================================================
* model_idle.inc  Idle supplies of the plate drivers, clock path, comparator
* ==============================================================================
* Included inside .control after run, with the stage numbers in stage_numbers,
* the window after PUMP_EN has fallen in idle_from and idle_to, and the
* comparator's window in cmp_from and cmp_to. The supplies are those of
* model_levels.inc, with the comparator on VDC. A measure that fails adds to
* failures.

* The windows are quoted text, such as "2030n". Set rewrites a bare number,
* and a window that ends on the last time point then averages differently.

foreach stage $stage_numbers
  let m = -1e30
  let ineg = -i(VD{$stage})
  meas tran m avg ineg from=$idle_from to=$idle_to
  if m < -1e29
    let failures = failures + 1
  end
  let idrv{$stage}_idle = m
end

let iclk_idle = -1e30
let icmp = -1e30
let ineg = -i(VDG)
meas tran iclk_idle avg ineg from=$idle_from to=$idle_to
let ineg = -i(VDC)
meas tran icmp avg ineg from=$cmp_from to=$cmp_to
if (iclk_idle < -1e29) | (icmp < -1e29)
  let failures = failures + 1
end
