ccp clock generator: P1 and P2 dead time at 10 MHz

* ==============================================================================
* clkgen.sp  Dead time of the clock generator alone
* ==============================================================================

.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
VSUP  vdd     0 {vdd}
VSS   vss     0 0
VEN   pump_en 0 {vdd}
VCLK  clk     0 PULSE(0 {vdd} 0 0.5n 0.5n 49.5n 100n)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
XGEN clk pump_en p1 p2 vdd vss ccp_clkgen

* Each phase drives two plate drivers, as in ccp_top. Their outputs are left
* unloaded, so the latch sees the first inverter of each and no plate.
.include netlist/ccp_clkbuf.spice
X1A  p1 ck1a vdd vss ccp_clkbuf
X2B  p1 ck2b vdd vss ccp_clkbuf
X1B  p2 ck1b vdd vss ccp_clkbuf
X2A  p2 ck2a vdd vss ccp_clkbuf

.control
tran 5p 400n

let v50 = 0.5*vsupply
let failures = 0
let dead = 1

* ------------------------------------------------------------------------------
* Phase changes
* ------------------------------------------------------------------------------
* A CLK rise hands over from P1 to P2 and a CLK fall from P2 to P1. The first
* cycle is left out as start-up.
let k = 1
while k <= 3
  let trise = k*100n
  let tfall = trise + 50n
  let p1fall = -1
  let p2rise = -1
  let p2fall = -1
  let p1rise = -1
  meas tran p1fall when v(p1)=$&v50 fall=1 td=$&trise
  meas tran p2rise when v(p2)=$&v50 rise=1 td=$&trise
  meas tran p2fall when v(p2)=$&v50 fall=1 td=$&tfall
  meas tran p1rise when v(p1)=$&v50 rise=1 td=$&tfall
  if (p1fall <= 0) | (p2rise <= 0) | (p2fall <= 0) | (p1rise <= 0)
    echo "ERROR: phase change missing in cycle $&k"
    let failures = failures + 1
  end
  let gap1 = p2rise - p1fall
  let gap2 = p1rise - p2fall
  if gap1 < dead
    let dead = gap1
  end
  if gap2 < dead
    let dead = gap2
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if failures > 0
  echo "ERROR: $&failures checks failed, figures withheld"
  quit 1
end
let dead_min_ns = dead*1e9
print dead_min_ns
.endc

.end
