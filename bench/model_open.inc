* ==============================================================================
* model_open.inc  Open-loop output and first inner node over a window
* ==============================================================================
* Included inside .control after run, with the output in vo, the output of
* the first stage in vm, and the window in open_from, open_half and open_to,
* quoted text as in model_idle.inc. A missing average stops the bench.

let vout_open = -1
let vmid_open = -1
let vh1 = -1
let vh2 = -1
meas tran vout_open avg vo from=$open_from to=$open_to
meas tran vmid_open avg vm from=$open_from to=$open_to
meas tran vh1 avg vo from=$open_from to=$open_half
meas tran vh2 avg vo from=$open_half to=$open_to
if (vout_open <= 0) | (vmid_open <= 0) | (vh1 <= 0) | (vh2 <= 0)
  echo "ERROR: no output average, figures withheld"
  quit 1
end
let drift_mv = 1000*(vh2 - vh1)
