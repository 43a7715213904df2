* ==============================================================================
* model_trip.inc  Comparator trip point on a rising TAP
* ==============================================================================
* Included inside .control after run, with the comparator's TAP at node tapc
* rising tap_step a cycle, its CLK at clk and CMP at cmp, vdd_v the supply,
* and the search starting at trip_from, quoted text as in model_idle.inc. A
* measure that fails adds to failures.

* The deciding edge is the last rising CLK edge before CMP falls. TAP lies
* between the values of that edge and of the one before, one step lower.
let logic_half = 0.5*vdd_v
let t_trip = -1
let t_edge = -1
let tap_trip = -1
meas tran t_trip when v(cmp)=$&logic_half fall=1 td=$trip_from
meas tran t_edge when v(clk)=$&logic_half rise=last from=$trip_from to=$&t_trip
if (t_trip <= 0) | (t_edge <= 0)
  let failures = failures + 1
end
meas tran tap_trip find v(tapc) at=$&t_edge
if tap_trip <= 0
  let failures = failures + 1
end
let cmp_trip = tap_trip - tap_step/2
