ccp clock path: clkgen, four plate drivers and their flying capacitors

* ==============================================================================
* clkpath.sp  Clock path testbench with four plate loads
* ==============================================================================

.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VSUP  vsrc  0 {vdd}
RSUP  vsrc  vdd 1
VDRV  vdrv  0 {vdd}
VTOP  vtop  0 2
VSS   vss   0 0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* CLK rises at 0 ns every 100 ns. PUMP_EN is raised and lowered while CLK is
* high, giving two skipped cycles, four pumped cycles and three skipped ones.
VCLK  clk_src 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
VEN   en_src  0 PWL(0 0 210n 0 211n {vdd} 610n {vdd} 611n 0)
XBCLK clk_src vss vss vdrv vdrv clk     sky130_fd_sc_hd__buf_2
XBEN  en_src  vss vss vdrv vdrv pump_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
XGEN clk pump_en p1 p2 vdd vss ccp_clkgen
X1A  p1 p1a vdd vss ccp_clkbuf
X2B  p1 p2b vdd vss ccp_clkbuf
X1B  p2 p1b vdd vss ccp_clkbuf
X2A  p2 p2a vdd vss ccp_clkbuf

* ------------------------------------------------------------------------------
* Flying capacitors
* ------------------------------------------------------------------------------
* 69.7 um square MIM, 9.75 pF nominal, plus 0.18 pF estimated bottom plate to substrate
XC1A vtop p1a sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
XC1B vtop p1b sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
XC2A vtop p2a sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
XC2B vtop p2b sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
CB1A p1a vss 0.18p
CB1B p1b vss 0.18p
CB2A p2a vss 0.18p
CB2B p2b vss 0.18p

.control
tran 10p 900n

let v10 = 0.1*vsupply
let v50 = 0.5*vsupply
let v90 = 0.9*vsupply
let failures = 0

* ------------------------------------------------------------------------------
* Plate edges
* ------------------------------------------------------------------------------
* Every measure starts from -1, so a missing edge is caught instead of
* silently keeping the previous value.
let edge_min = 1
let edge_max = 0
foreach plate p1a p1b p2a p2b
  let k = 1
  while k <= 4
    let trise = -1
    let tfall = -1
    meas tran trise trig v($plate) val=$&v10 rise=$&k targ v($plate) val=$&v90 rise=$&k
    meas tran tfall trig v($plate) val=$&v90 fall=$&k targ v($plate) val=$&v10 fall=$&k
    if (trise <= 0) | (tfall <= 0)
      echo "ERROR: edge $&k missing on $plate"
      let failures = failures + 1
    end
    compose edges values $&trise $&tfall $&edge_min
    let edge_min = vecmin(edges)
    compose edges values $&trise $&tfall $&edge_max
    let edge_max = vecmax(edges)
    let k = k + 1
  end
end

* ------------------------------------------------------------------------------
* Phase changes
* ------------------------------------------------------------------------------
* CLK fall k hands over to P1 and the next CLK rise hands back to P2. P1
* starts low and P2 high, so edge k of every net belongs to pumped cycle k.
let crossing = 0
let overlap = 1
let dead = 0
let delay = 0
let k = 1
while k <= 4
  let kclk = k + 2
  let tclk = -1
  let fa = -1
  let fb = -1
  let ra = -1
  let rb = -1
  let tp1 = -1
  let tp2 = -1
  meas tran tclk when v(clk)=$&v50 fall=$&kclk
  meas tran fa   when v(p1a)=$&v50 fall=$&k
  meas tran fb   when v(p2b)=$&v50 fall=$&k
  meas tran ra   when v(p1b)=$&v50 rise=$&k
  meas tran rb   when v(p2a)=$&v50 rise=$&k
  meas tran tp1  when v(p1)=$&v50 rise=$&k
  meas tran tp2  when v(p2)=$&v50 fall=$&k
  if (tclk <= 0) | (fa <= 0) | (fb <= 0) | (ra <= 0) | (rb <= 0) | (tp1 <= 0) | (tp2 <= 0)
    echo "ERROR: transition missing after CLK fall $&kclk"
    let failures = failures + 1
  end
  let d1 = abs(ra - fa)
  let d2 = abs(rb - fa)
  let d3 = abs(ra - fb)
  let d4 = abs(rb - fb)
  compose spread values $&crossing $&d1 $&d2 $&d3 $&d4
  let crossing = vecmax(spread)
  foreach lead fa-ra fa-rb fb-ra fb-rb
    let d1 = $lead
    if d1 < overlap
      let overlap = d1
    end
  end
  let d1 = tp1 - tp2
  if d1 <= 0
    echo "ERROR: P1 and P2 overlap near CLK edge $&kclk"
    let failures = failures + 1
  end
  if d1 > dead
    let dead = d1
  end
  let d1 = (fa + fb + ra + rb)/4 - tclk
  compose spread values $&delay $&d1
  let delay = vecmax(spread)

  let fa = -1
  let fb = -1
  let ra = -1
  let rb = -1
  let tp1 = -1
  let tp2 = -1
  meas tran ra   when v(p1a)=$&v50 rise=$&k
  meas tran rb   when v(p2b)=$&v50 rise=$&k
  meas tran fa   when v(p1b)=$&v50 fall=$&k
  meas tran fb   when v(p2a)=$&v50 fall=$&k
  meas tran tp1  when v(p1)=$&v50 fall=$&k
  meas tran tp2  when v(p2)=$&v50 rise=$&k
  if (fa <= 0) | (fb <= 0) | (ra <= 0) | (rb <= 0) | (tp1 <= 0) | (tp2 <= 0)
    echo "ERROR: transition missing after CLK rise $&kclk"
    let failures = failures + 1
  end
  let d1 = abs(ra - fa)
  let d2 = abs(rb - fa)
  let d3 = abs(ra - fb)
  let d4 = abs(rb - fb)
  compose spread values $&crossing $&d1 $&d2 $&d3 $&d4
  let crossing = vecmax(spread)
  foreach lead fa-ra fa-rb fb-ra fb-rb
    let d1 = $lead
    if d1 < overlap
      let overlap = d1
    end
  end
  let d1 = tp2 - tp1
  if d1 <= 0
    echo "ERROR: P1 and P2 overlap near CLK edge $&kclk"
    let failures = failures + 1
  end
  if d1 > dead
    let dead = d1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Skipping
* ------------------------------------------------------------------------------
* The plates driven by P1 must rest high and those driven by P2 low before
* and after the burst, which also catches a glitch through the gate.
compose wfrom values 20n 620n
compose wto   values 240n 900n
let w = 0
while w < 2
  let tfrom = wfrom[w]
  let tto   = wto[w]
  let low1  = 1e3
  let low2  = 1e3
  let high1 = -1e3
  let high2 = -1e3
  meas tran low1  max v(p1b) from=$&tfrom to=$&tto
  meas tran low2  max v(p2a) from=$&tfrom to=$&tto
  meas tran high1 min v(p1a) from=$&tfrom to=$&tto
  meas tran high2 min v(p2b) from=$&tfrom to=$&tto
  if (low1 > v10) | (low2 > v10) | (high1 < v90) | (high2 < v90)
    echo "ERROR: plates move while skipping, window $&w"
    let failures = failures + 1
  end
  let w = w + 1
end

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------
meas tran isupply avg i(vsup) from=300n to=600n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A missing transition voids every figure rather than reporting a stale one.
if failures > 0
  echo "ERROR: $&failures checks failed, figures withheld"
  quit 1
end
let edge_min_ns = edge_min*1e9
let edge_max_ns = edge_max*1e9
let crossing_ns = crossing*1e9
let overlap_ns  = overlap*1e9
let dead_ns     = dead*1e9
let delay_ns    = delay*1e9
let idd_ua      = -isupply*1e6
print edge_min_ns edge_max_ns crossing_ns overlap_ns dead_ns delay_ns idd_ua
.endc

.end
