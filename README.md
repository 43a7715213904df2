# ccp: regulated 4.0 V gate-drive charge pump

ccp is a regulated 4.0 V, 20 uA charge pump for SKY130. It drives the gate of
an on-chip NMOS high-side load switch from a 1.62 to 1.98 V supply over
-40 to 125 C. Two cross-coupled doubler stages on 5 V devices pump the supply
to about three times VDD. A res_high_po divider, a trim mux and a clocked
comparator skip clock cycles to hold the output at the selected code. The
flying capacitors are 9.75 pF a branch and the output reservoir 65 pF. The
switches are sized by the time-response method for reverse current, and
their width is then chosen on reverse charge as well as output. They take
their gates from two small unloaded pairs on the stage's own plates, so they
have nearly a full VDD of gate drive from the first plate edge. Each stage
holds its n-well at IN + VDD and its isolated p-well at OUT - VDD, from two
small replica doublers that run with the clock, and a substrate clamp holds
its output near IN minus a threshold at start-up. A second top cell, ccp3,
chains three of the same stages and regulates 5.0 V for more gate
overdrive, with a divider of its own and a series output reservoir.

## 1. Block diagram

The two top cells share every block but the divider and the output
reservoir. ccp_top chains two stages to 4.0 V:

```
 CLK ──┬──────────────────────────────┬──────────────────┐
 EN ──►│ ccp_ctrl (logic) ◄── CMP ────┤ ccp_comparator   │◄── VREF 1.2 V
 TRIM ►│ sync, PUMP_EN latch,         │ preamp, StrongARM│
       │ tap decode, READY ──► READY  │ SR latch         │◄── TAP
       │PUMP_EN        │SEL[7:0]      └──────────────────┘      ▲
       ▼               ▼                                        │
 ccp_clkgen          ccp_divider (res_high_po string, ccp_tapsel) ┘
 (gating switch,       ▲
  NOR latch)           │ VOUT
   │P1   │P2           │
 ccp_clkbuf x 4 (one per flying capacitor)
   │     │             │
 VDD ─► ccp_stage ─ VMID ─► ccp_stage ─► VOUT ── ccp_cout 65 pF
        (well rails)         (well rails)
```

ccp3_top chains three stages to 5.0 V, with six plate drivers, its own
divider and a series reservoir whose shared plate the string holds at half
of VOUT:

```
 ccp_ctrl, ccp_clkgen, ccp_comparator as in ccp_top
   │P1   │P2
 ccp_clkbuf x 6
   │     │
 VDD ─► ccp_stage ─ V1 ─► ccp_stage ─ V2 ─► ccp_stage ─► VOUT ──┬── ccp3_cout
                                                              │   2 x 125 pF in series
                                    ccp3_divider ─ HALF ──────┼── (mid-plate)
                                    (1.48 Mohm, ccp_tapsel) ◄─┘
```

## 2. Ports

The top cell `ccp_top` (`netlist/ccp_top.spice`) has these ports.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| CLK | input | 10 MHz clock, 50% duty |
| EN | input | enable, high is on; a rise takes effect at the second rising CLK edge, a fall at the next rising CLK edge, so no packet is cut short; hold low for two CLK cycles after VDD is valid |
| TRIM0..TRIM2 | input | output code, 3'b011 gives 4.0 V; a change is taken at the next clock |
| VREF | input | 1.2 V reference, gate load only |
| VOUT | output | regulated output, 3.7 to 4.4 V by code |
| READY | output | high from the rising CLK edge that ends the first skipped cycle after enable, which is the first time VOUT reaches regulation; cleared at once by EN low |

The three-stage top cell `ccp3_top` (`netlist/ccp3_top.spice`) has the same ports.
Its VOUT is 4.76 to 5.32 V by code, with 3'b011 at 5.0 V, and its datasheet section gives
its figures.

With EN low and CLK running, the replica doublers of the well rails keep running; stopping CLK
stops them. The datasheet, `doc/datasheet.rst`, gives the electrical characteristics over the
corners, the trim table at each corner, the timing of EN, TRIM and READY, and the curves.

## 3. Results

The tables below are the `spec/table.md` of `signoff run signoff/ccp.toml` and
`signoff run signoff/ccp3.toml` in the CI run of commit 08a78c1 on a clean clone on this
machine (8 cores), which took 20.8 min and 144.5 processor-minutes. "With every analog block
extracted" means that the stages, plate drivers, clock generator, divider with its tap
selector, comparator and output reservoir ran as extracted layout (capacitance only), with
the controller mapped to kit cells and simulated from their SPICE netlists. The routes between
blocks are estimated capacitors, because the top level is not drawn yet. The model rows come
from the real-number model fitted at each corner on the extracted circuit, and the flow rows
from `ccp_ctrl` placed and routed by the OpenROAD flow. The sign-off command itself prints "on
the schematic" for every simulated row, because it labels a run by the kit logic cells that
run from their SPICE netlists. Open rows are listed with their figures in `signoff/pending`,
and the datasheet, `doc/datasheet.rst`, gives every figure by corner.

ccp (`ccp_top`, 4.0 V), against the locked limits: SIGNOFF OPEN, with the fastest plate edge
the one row missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated output at 20 uA into 50 pF, default code, typical | at least 3.88, at most 4.12 | 3.9998 | V | tt | 3.9998 | 3.9998 | met with every analog block extracted |
| Regulated output at 20 uA into 50 pF, default code | at least 3.88, at most 4.12 | 4.0186 | V | ff_hot | 3.9874 | 4.0186 | met with every analog block extracted |
| Output ripple at 20 uA into 50 pF, peak to peak | at most 0.2 | 0.14669 | V | ff_hot | 0.081399 | 0.14669 | met with every analog block extracted |
| Mean output at the default code before trim, every mismatch sample | at least 3.88, at most 4.12 | 4.0425 | V | ff_hot sample 9 | 3.9751 | 4.0425 | met with every analog block extracted |
| Time from enable to 90% of the final output at 20 uA | at most 10 | 2.83 | us | ss_cold | 1.5524 | 2.83 | met with every analog block extracted |
| Supply current in regulation with no load | at most 80 | 30.59 | uA | tt | 30.59 | 30.59 | met with every analog block extracted |
| Output at code 0, low end of the trim span | at most 3.7 | 3.6896 | V | tt | 3.6896 | 3.6896 | met with every analog block extracted |
| Output at code 7, high end of the trim span | at least 4.4 | 4.41 | V | tt | 4.41 | 4.41 | met with every analog block extracted |
| Smallest step between adjacent codes | at least 0.07 | 0.09349 | V | tt | 0.09349 | 0.09349 | met with every analog block extracted |
| Largest step between adjacent codes | at most 0.13 | 0.10981 | V | tt | 0.10981 | 0.10981 | met with every analog block extracted |
| Largest reverse over forward charge of any switch, open loop at 20 uA | at most 10 | 4.4808 | % | ff_hot | 3.4507 | 4.4808 | met with every analog block extracted |
| Reverse over forward charge, stretch goal | at most 5 | 4.4808 | % | ff_hot | 3.4507 | 4.4808 | met with every analog block extracted (stretch) |
| Open-loop output drop at 20 uA with every switch twice as wide | at most 2 | -0.28054 | % | ss_cold | -0.28054 | -0.28054 | met with every analog block extracted |
| Power efficiency in regulation at 20 uA | at least 45 | 46.596 | % | tt | 46.596 | 46.596 | met with every analog block extracted (stretch) |
| Model against transistors, open-loop output at 20 uA | at most 3 | 0.1912 | % | ff_hot | 0.0263 | 0.1912 | met (model against the extracted circuit) |
| Failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met (RTL and model; reset test also on mapped cells) |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met (RTL and model; reset test also on mapped cells) |
| Routing and DRC violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met (routed by the OpenROAD flow) |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 | 9.426 | ns | tt | 9.426 | 9.426 | met (routed by the OpenROAD flow) |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.1491 | ns | tt | 0.1491 | 0.1491 | met (routed by the OpenROAD flow) |
| Largest forward bias of any stage junction in regulation | at most 0.4 | 0.17166 | V | ff_hot | 0.1311 | 0.17166 | met with every analog block extracted |
| Largest forward bias of any stage junction from enable to regulation | at most 0.4 | 0.21084 | V | ss_cold | 0.16772 | 0.21084 | met with every analog block extracted |
| Largest forward bias of any stage junction, open loop at 20 uA | at most 0.4 | 0.25565 | V | ff_hot | 0.18282 | 0.25565 | met with every analog block extracted |
| Spread of the four bottom-plate crossings at a phase change | at most 0.2 | 0.15 | ns | ss_cold | 0.04 | 0.15 | met with every analog block extracted |
| Largest gate-oxide voltage of a stage MOS, open loop | at most 5.5 | 3.8857 | V | ff_hot | 3.1244 | 3.8857 | met with every analog block extracted |
| Largest gate-oxide voltage of a stage MOS from enable to regulation | at most 5.5 | 4.4864 | V | ff_hot | 3.6933 | 4.4864 | met with every analog block extracted |
| Largest drain, source or well junction voltage of a stage MOS, open loop | at most 10.5 | 5.7067 | V | ff_hot | 4.5899 | 5.7067 | met with every analog block extracted |
| Smallest plate-edge swing of the gate-drive pairs over their plates' swing, from the first plate edge | at least 90 | 94.306 | % | tt | 94.306 | 95.134 | met with every analog block extracted |
| Smallest gate drive of the main switches over VDD, open loop at 20 uA | at least 90 | 94.229 | % | ss_cold | 94.229 | 94.972 | met with every analog block extracted |
| Time VMID spends below VDD after enable | at most 1 | 0.93783 | us | ss_cold | 0.63954 | 0.93783 | met with every analog block extracted |
| Time constant from VOUT to TAP, worst code | at most 30 | 5.342 | ns | ss_cold | 3.2784 | 5.342 | met with every analog block extracted |
| Share of clock cycles pumped in regulation at 20 uA | at most 90 | 27.555 | % | ss_cold | 11.081 | 27.555 | met with every analog block extracted |
| Share of clock cycles pumped over the last 1.5 us of start-up | at most 90 | 33.125 | % | ss_cold | 6.644 | 33.125 | met with every analog block extracted |
| Enable to the first pumped cycle after a 3 us disable, EN 10 ns before a rising CLK edge | at most 150 | 110.87 | ns | tt | 110.87 | 110.87 | met with every analog block extracted |
| Output 2 us after a re-enable from a decayed output | at least 3.88, at most 4.12 | 3.9971 | V | tt | 3.9971 | 3.9971 | met with every analog block extracted |
| Supply current in regulation with no load, every corner | at most 80 | 47.326 | uA | ff_hot | 27.388 | 47.326 | met with every analog block extracted |
| Largest reverse over forward charge of any switch, mismatch samples | at most 10 | 4.6141 | % | ff_hot sample 1 | 3.9932 | 4.6141 | met with every analog block extracted |
| Spread of the four bottom-plate crossings, mismatch samples | at most 0.2 | 0.04 | ns | ff_hot sample 2 | 0.03 | 0.04 | met with every analog block extracted |
| Smallest step between adjacent codes, model in closed loop at 20 uA | at least 0.07 | 0.093463 | V | ss_cold | 0.093463 | 0.09666 | met (model fitted on the extracted circuit) |
| Largest step between adjacent codes, model in closed loop at 20 uA | at most 0.13 | 0.1103 | V | ss_cold | 0.10704 | 0.1103 | met (model fitted on the extracted circuit) |
| Fastest 10-90% bottom-plate edge | at least 0.5 | 0.15036 | ns | ff_hot | 0.15036 | 0.22896 | missed with every analog block extracted |
| Slowest 10-90% bottom-plate edge | at most 1 | 0.2503 | ns | ss_cold | 0.22259 | 0.2503 | met with every analog block extracted |
| Clock to CMP with TAP 2 mV from VREF | at most 10 | 5.5912 | ns | ss_cold | 1.066 | 5.5912 | met with every analog block extracted |
| Failed checks of the controller's transistor-level deck | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (mapped cells) |

ccp3 (`ccp3_top`, 5.0 V), against the project's own rows in `signoff/ccp3.toml`: SIGNOFF
PASS, with its planted fault (the third stage's plate drivers on one phase) caught by the
regulation row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated output at 20 uA into 50 pF, code 3 | at least 4.85, at most 5.15 | 4.9761 | V | ss_cold | 4.9761 | 5.0102 | met with every analog block extracted |
| Mean output at code 3 before trim, every mismatch sample | at least 4.85, at most 5.15 | 4.9651 | V | ss_cold sample 2 | 4.9651 | 5.0082 | met with every analog block extracted |
| Output ripple at 20 uA into 50 pF, peak to peak | at most 0.2 | 0.13481 | V | ff_hot | 0.095524 | 0.13481 | met with every analog block extracted |
| Highest output at code 7, 20 uA into 50 pF | at most 5.45 | 5.4091 | V | ff_hot code=7 | 5.4091 | 5.4091 | met with every analog block extracted |
| Enable to 90% of the final output at 20 uA, from the disabled state | at most 10 | 3.8568 | us | ss_cold | 2.2778 | 3.8568 | met with every analog block extracted |
| Supply current in regulation with no load | at most 80 | 36.999 | uA | tt | 36.999 | 36.999 | met with every analog block extracted |
| Output power over supply power at 20 uA, code 3 | at least 40 | 44.809 | % | tt | 44.809 | 44.809 | met with every analog block extracted (stretch) |
| Mean output at code 0 | at most 4.76 | 4.7416 | V | tt | 4.7416 | 4.7416 | met with every analog block extracted |
| Mean output at code 7 | at least 5.32 | 5.3332 | V | tt | 5.3332 | 5.3332 | met with every analog block extracted |
| Smallest step between adjacent codes, which also makes the codes monotonic | at least 0.056 | 0.07588 | V | tt | 0.07588 | 0.07588 | met with every analog block extracted |
| Largest step between adjacent codes | at most 0.104 | 0.092447 | V | tt | 0.092447 | 0.092447 | met with every analog block extracted |
| Open-loop output at the pump bench's load | at least 5.1, at most 5.45 | 5.3124 | V | ff_hot | 5.3124 | 5.3124 | met with every analog block extracted |
| Largest reverse over forward charge of any switch, open loop near 5.3 V | at most 10 | 0.24144 | % | ff_hot | 0.24144 | 0.24144 | met with every analog block extracted |
| Largest reverse over forward charge of any switch, stretch | at most 5 | 0.24144 | % | ff_hot | 0.24144 | 0.24144 | met with every analog block extracted (stretch) |
| Model open-loop output against the transistors, at the pump bench's load | at most 3 | 0.6692 | % | ff_hot | 0.116 | 0.6692 | met (model against the extracted circuit) |
| Smallest step between adjacent codes, model in closed loop at 20 uA | at least 0.056 | 0.073032 | V | tt | 0.073032 | 0.078224 | met (model fitted on the extracted circuit) |
| Largest step between adjacent codes, model in closed loop at 20 uA | at most 0.104 | 0.093795 | V | ss_cold | 0.090669 | 0.093795 | met (model fitted on the extracted circuit) |
| Largest voltage across any MIM capacitor in regulation | at most 5 | 4.0404 | V | ff_hot | 3.876 | 4.0404 | met with every analog block extracted |
| Largest forward bias of any stage junction in regulation | at most 0.4 | 0.22912 | V | ff_hot | 0.13619 | 0.22912 | met with every analog block extracted |
| Largest forward bias of any stage junction from enable to regulation | at most 0.4 | 0.2245 | V | ff_hot | 0.18334 | 0.2245 | met with every analog block extracted |
| Largest forward bias of any stage junction, open loop | at most 0.4 | 0.18357 | V | ff_hot | 0.18357 | 0.18357 | met with every analog block extracted |
| Largest gate-oxide voltage of a stage MOS from enable to regulation | at most 5.5 | 4.4645 | V | ff_hot | 3.9085 | 4.4645 | met with every analog block extracted |
| Largest gate-oxide voltage of a stage MOS, open loop | at most 5.5 | 4.3552 | V | ff_hot | 4.3552 | 4.3552 | met with every analog block extracted |
| Largest drain, source or well junction voltage of a stage MOS, open loop | at most 10.5 | 6.0392 | V | ff_hot | 6.0392 | 6.0392 | met with every analog block extracted |
| Share of clock cycles pumped in regulation at 20 uA | at most 90 | 23.535 | % | ss_cold | 13.588 | 23.535 | met with every analog block extracted |
| Share of clock cycles pumped over the last 1.5 us of start-up | at most 90 | 32.026 | % | ss_cold | 13.302 | 32.026 | met with every analog block extracted |
| Smallest plate-edge swing of the gate-drive pairs over their plates' swing, from the first plate edge | at least 90 | 94.217 | % | ss_cold | 94.217 | 95.115 | met with every analog block extracted |
| Time V1 spends below VDD after enable | at most 1.5 | 1.0291 | us | ss_cold | 0.86616 | 1.0291 | met with every analog block extracted |
| Spread of the six bottom-plate crossings at a phase change | at most 0.2 | 0.05 | ns | ff_hot | 0.05 | 0.05 | met with every analog block extracted |

## 4. Layout

Every analog block of both top cells is drawn by a Magic Tcl script from the kit's device
generators (`layout/`). The table below gives their sizes and the row of each block's own
configuration in `signoff/`, each from `signoff run` in the CI run of commit 08a78c1 (zero DRC
errors in the KLayout deck and Magic's full rules, LVS match). The whole-circuit benches simulate every
analog block as extracted, capacitance only, and the controller as its netlist mapped to kit
cells. The top level is not drawn yet, so the wires between blocks are estimated capacitors in
`ccp_top` and `ccp3_top`. A picture of each drawn cell is in `doc/` (`layout_CELL.png`).

| Cell | Size | Area | Row of its own configuration |
|---|---|---|---|
| ccp_clkgen | 9.00 x 28.25 um | 254.25 um2 | P1 to P2 dead time at least 0 ns (0.041 ns at ff_hot to 0.093 ns at ss_cold, extracted, loaded by four plate drivers) |
| ccp_clkbuf | 9.00 x 16.30 um | 146.70 um2 | Slowest plate edge on a real stage at most 1.0 ns (0.067 ns at ff_hot to 0.090 ns at ss_cold, extracted) |
| ccp_stage | 149.5 x 215.4 um | 32,201 um2 | Largest junction forward bias at most 0.4 V (0.162 to 0.176 V over tt, ss_cold and ff_hot, worst at tt, extracted, stage 1 open loop at 20 uA) |
| ccp_divider | 222.0 x 66.4 um | 14,743 um2 | Threshold of code 3 from 3.967 to 3.987 V (3.9743 to 3.9774 V, extracted, comparator as its load) |
| ccp3_divider | 260.5 x 69.9 um | 18,210 um2 | Threshold of code 3 from 4.947 to 4.972 V (4.9584 to 4.9615 V, extracted, comparator and reservoir as its load) |
| ccp_tapsel | 88.0 x 15.0 um | 1,320 um2 | placed whole in both dividers, judged by their rows |
| ccp_comparator | 82.7 x 33.45 um | 2,766 um2 | Decision at 2 mV at most 10 ns (1.07 ns at ff_hot to 5.60 ns at ss_cold, extracted, TAP through 250 kohm) |
| ccp_cout | 158.3 x 264.4 um | 41,844 um2 | Capacitance at least 35 pF (60.7 pF at ss_cold to 76.3 pF at ff_hot, extracted) |
| ccp3_cout | 236.0 x 365.8 um | 86,329 um2 | Capacitance at least 35 pF (58.3 pF at ss_cold to 73.3 pF at ff_hot, extracted, series pair with MID held by 388 kohm) |

The divider string is one row of 1 um wide res_high_po units with a dummy at each end, read
from the schematic by `layout/common/divider.tcl`. The comparator's input pair is a
common-centroid row (D A B B A D) and its StrongARM latch is mirrored about its axis. The
reservoirs are arrays of the flying capacitors' 28.4 um MIM unit. ccp3's stacks a
cap_mim_m3_2 unit on each cap_mim_m3_1 unit, with the shared plate brought out as MID.
The divider's configuration plants a layout fault, the tap3 wire one unit along the string
(`tests/faults/divider_tap_one_unit_off.patch`), which its threshold row catches at every
corner (3.988 to 3.991 V in a run of the faulty copy). The stage's configuration plants a
missing deep n-well, which LVS catches.

## 5. Use

Two commands set up and check the project on a fresh machine. Each first
runs `.ci/setup`, which installs missing tools from Debian's packages:

| Command | What it does |
|---|---|
| `make regulate` | builds the controller netlist and runs the main bench (regulation at the typical corner) |
| `make test` | builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/`, each timed |

`make sizing` reruns the switch-sizing fit and `make widths` the width sweep, both recorded in
`doc/sizing.rst`,
`make model-records` and `make model-records-ccp3` rerun the closed-loop records of the pump
model in `doc/model.rst`, and
`make layout` draws the finished cells into `build/layout/` with Magic.
`make flow` places and routes `ccp_ctrl` with the OpenROAD flow into `build/flow/`,
as described in "ccp_ctrl logic flow", section 1.
`make pictures` renders each drawn cell from its GDS into `doc/layout_CELL.png`
with KLayout, in the PDK's layer colours, at 600 pixels on the long side.
`make logic-bench` runs the logic bench and reset test around the pump model into
`build/logic/`, and `make datasheet` and `make datasheet-ccp3` rerun the benches behind the
datasheet curves and draw them into `doc/datasheet_*.png` with gnuplot. `.ci/run` prints
the wall and processor time of every configuration and of the whole run, against the CI
budget of 25 minutes on 8 cores and 200 processor-minutes.

## 6. Tools

The project needs ngspice, Yosys, Icarus Verilog, Magic, Tcl with tcllib, make, the
sky130A PDK under `PDK_ROOT`, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`
(`/opt/orfs/flow` if unset) and KLayout, and the sign-off command `signoff`. `make datasheet`
also needs gnuplot, which CI does not run. The layout pictures
and their unit test also need the KLayout Python module of the interpreter named by
`PYTHON_EXE` (python3 if unset), which `.ci/setup` installs from PyPI when it is missing. `signoff` is
the project's sign-off: only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `.ci/run` prints. The locked limits are in
`signoff/ccp.limits.toml`, an exact copy of the project's lock.

## 7. Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit per block, and the top cells `ccp_top` and `ccp3_top`; every one is hand-written but the strings of the two dividers, which `scripts/gen_divider_string.tcl` types out |
| `rtl/` | `ccp_ctrl.sv`, mapped to sky130_fd_sc_hd by `scripts/synth_ctrl.tcl` |
| `model/` | real-number SystemVerilog model of the pump, divider and comparator, and its testbenches |
| `flow/` | design configuration, SDC and step scripts of the OpenROAD flow that places and routes `ccp_ctrl`, and its driver `run.tcl` |
| `bench/` | ngspice decks of every bench, ccp3's in `bench/ccp3/`, and the includes that both top cells' decks share (supplies, measures) |
| `layout/` | Magic Tcl scripts that draw each finished cell from the PDK's device generators, with their shared drawing procs in `layout/common/` |
| `scripts/` | Tcl scripts (logic mapping, SPICE writer, widen, model and logic benches, datasheet curves) and the Python script that renders the layout pictures |
| `signoff/` | sign-off configurations (`ccp.toml` for the whole pump, `ccp3.toml` for the three-stage pump, one of kind analog per drawn cell), locked limits and pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, simulation settings, switch sizing, pump model, logic bench, logic flow, and the layout pictures and datasheet curves |
