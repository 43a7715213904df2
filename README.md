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
`signoff run signoff/ccp3.toml` in the CI run of commit bbfea4e on a clean clone on this
machine (8 cores), which took 24.4 min and 164.8 processor-minutes. "With the core
extracted" means that the stages, plate drivers and clock generator ran as extracted layout
(capacitance only), while the divider, comparator, output capacitor and controller (mapped to
kit cells) ran as schematics. Block rows of the comparator, divider and controller are from their
schematics, the model rows from the real-number model fitted at each corner on the extracted
core, and the flow rows from `ccp_ctrl` placed and routed by the OpenROAD flow. The sign-off
command itself prints "on the schematic" for every simulated row, because it labels a run by
its undrawn blocks. Open rows are listed with their figures in `signoff/pending`, and the
datasheet, `doc/datasheet.rst`, gives every figure by corner.

ccp (`ccp_top`, 4.0 V), against the locked limits: SIGNOFF OPEN, with the fastest plate edge
the one row missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated output at 20 uA into 50 pF, default code, typical | at least 3.88, at most 4.12 | 4.0008 | V | tt | 4.0008 | 4.0008 | met with the core extracted |
| Regulated output at 20 uA into 50 pF, default code | at least 3.88, at most 4.12 | 4.0293 | V | ff_hot | 3.9947 | 4.0293 | met with the core extracted |
| Output ripple at 20 uA into 50 pF, peak to peak | at most 0.2 | 0.1425 | V | ff_hot | 0.084224 | 0.1425 | met with the core extracted |
| Mean output at the default code before trim, every mismatch sample | at least 3.88, at most 4.12 | 4.0433 | V | ff_hot sample 7 | 3.9817 | 4.0433 | met with the core extracted |
| Time from enable to 90% of the final output at 20 uA | at most 10 | 2.7176 | us | ss_cold | 1.5014 | 2.7176 | met with the core extracted |
| Supply current in regulation with no load | at most 80 | 30.887 | uA | tt | 30.887 | 30.887 | met with the core extracted |
| Output at code 0, low end of the trim span | at most 3.7 | 3.6903 | V | tt | 3.6903 | 3.6903 | met with the core extracted |
| Output at code 7, high end of the trim span | at least 4.4 | 4.4115 | V | tt | 4.4115 | 4.4115 | met with the core extracted |
| Smallest step between adjacent codes | at least 0.07 | 0.093018 | V | tt | 0.093018 | 0.093018 | met with the core extracted |
| Largest step between adjacent codes | at most 0.13 | 0.1129 | V | tt | 0.1129 | 0.1129 | met with the core extracted |
| Largest reverse over forward charge of any switch, open loop at 20 uA | at most 10 | 4.4779 | % | ff_hot | 3.421 | 4.4779 | met with the core extracted |
| Reverse over forward charge, stretch goal | at most 5 | 4.4779 | % | ff_hot | 3.421 | 4.4779 | met with the core extracted (stretch) |
| Open-loop output drop at 20 uA with every switch twice as wide | at most 2 | -0.27681 | % | ss_cold | -0.27681 | -0.27681 | met with the core extracted |
| Power efficiency in regulation at 20 uA | at least 45 | 46.79 | % | tt | 46.79 | 46.79 | met with the core extracted (stretch) |
| Model against transistors, open-loop output at 20 uA | at most 3 | 0.1881 | % | ff_hot | 0.0391 | 0.1881 | met (model against the extracted core) |
| Failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met (RTL and model; reset test also on mapped cells) |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met (RTL and model; reset test also on mapped cells) |
| Routing and DRC violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met (routed by the OpenROAD flow) |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 | 9.426 | ns | tt | 9.426 | 9.426 | met (routed by the OpenROAD flow) |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.1491 | ns | tt | 0.1491 | 0.1491 | met (routed by the OpenROAD flow) |
| Largest forward bias of any stage junction in regulation | at most 0.4 | 0.14575 | V | tt | 0.13407 | 0.14575 | met with the core extracted |
| Largest forward bias of any stage junction from enable to regulation | at most 0.4 | 0.21148 | V | ss_cold | 0.14801 | 0.21148 | met with the core extracted |
| Largest forward bias of any stage junction, open loop at 20 uA | at most 0.4 | 0.24588 | V | ff_hot | 0.1808 | 0.24588 | met with the core extracted |
| Spread of the four bottom-plate crossings at a phase change | at most 0.2 | 0.14 | ns | ss_cold | 0.04 | 0.14 | met with the core extracted |
| Largest gate-oxide voltage of a stage MOS, open loop | at most 5.5 | 3.884 | V | ff_hot | 3.1247 | 3.884 | met with the core extracted |
| Largest gate-oxide voltage of a stage MOS from enable to regulation | at most 5.5 | 4.4872 | V | ff_hot | 3.6938 | 4.4872 | met with the core extracted |
| Largest drain, source or well junction voltage of a stage MOS, open loop | at most 10.5 | 5.7078 | V | ff_hot | 4.5906 | 5.7078 | met with the core extracted |
| Smallest plate-edge swing of the gate-drive pairs over their plates' swing, from the first plate edge | at least 90 | 94.296 | % | tt | 94.296 | 94.812 | met with the core extracted |
| Smallest gate drive of the main switches over VDD, open loop at 20 uA | at least 90 | 94.232 | % | ss_cold | 94.232 | 94.961 | met with the core extracted |
| Time VMID spends below VDD after enable | at most 1 | 0.90482 | us | ss_cold | 0.61965 | 0.90482 | met with the core extracted |
| Time constant from VOUT to TAP, worst code | at most 30 | 3.999 | ns | ss_cold | 2.4636 | 3.999 | met on the schematic |
| Share of clock cycles pumped in regulation at 20 uA | at most 90 | 28.485 | % | ss_cold | 11.092 | 28.485 | met with the core extracted |
| Share of clock cycles pumped over the last 1.5 us of start-up | at most 90 | 27.525 | % | ss_cold | 13.308 | 27.525 | met with the core extracted |
| Enable to the first pumped cycle after a 3 us disable | at most 150 | 110.85 | ns | tt | 110.85 | 110.85 | met with the core extracted |
| Output 2 us after a re-enable from a decayed output | at least 3.88, at most 4.12 | 3.9976 | V | tt | 3.9976 | 3.9976 | met with the core extracted |
| Supply current in regulation with no load, every corner | at most 80 | 46.441 | uA | ff_hot | 27.085 | 46.441 | met with the core extracted |
| Largest reverse over forward charge of any switch, mismatch samples | at most 10 | 4.6631 | % | ff_hot sample 1 | 4.0146 | 4.6631 | met with the core extracted |
| Spread of the four bottom-plate crossings, mismatch samples | at most 0.2 | 0.04 | ns | ff_hot sample 2 | 0.03 | 0.04 | met with the core extracted |
| Smallest step between adjacent codes, model in closed loop at 20 uA | at least 0.07 | 0.094435 | V | ff_hot | 0.094435 | 0.095671 | met (model fitted on the extracted core) |
| Largest step between adjacent codes, model in closed loop at 20 uA | at most 0.13 | 0.11019 | V | ss_cold | 0.10706 | 0.11019 | met (model fitted on the extracted core) |
| Fastest 10-90% bottom-plate edge | at least 0.5 | 0.15547 | ns | ff_hot | 0.15547 | 0.23344 | missed with the core extracted |
| Slowest 10-90% bottom-plate edge | at most 1 | 0.25165 | ns | ss_cold | 0.22584 | 0.25165 | met with the core extracted |
| Clock to CMP with TAP 2 mV from VREF | at most 10 | 2.2603 | ns | ss_cold | 0.44463 | 2.2603 | met on the schematic |
| Failed checks of the controller's transistor-level deck | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (mapped cells) |

ccp3 (`ccp3_top`, 5.0 V), against the project's own rows in `signoff/ccp3.toml`: SIGNOFF
PASS, with its planted fault (the third stage's plate drivers on one phase) caught by the
regulation row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated output at 20 uA into 50 pF, code 3 | at least 4.85, at most 5.15 | 4.9762 | V | ss_cold | 4.9762 | 5.0111 | met with the core extracted |
| Mean output at code 3 before trim, every mismatch sample | at least 4.85, at most 5.15 | 4.9699 | V | ss_cold sample 1 | 4.9699 | 5.0226 | met with the core extracted |
| Output ripple at 20 uA into 50 pF, peak to peak | at most 0.2 | 0.13754 | V | ff_hot | 0.097774 | 0.13754 | met with the core extracted |
| Highest output at code 7, 20 uA into 50 pF | at most 5.45 | 5.4112 | V | ff_hot code=7 | 5.4112 | 5.4112 | met with the core extracted |
| Enable to 90% of the final output at 20 uA, from the disabled state | at most 10 | 3.7557 | us | ss_cold | 2.2545 | 3.7557 | met with the core extracted |
| Supply current in regulation with no load | at most 80 | 37.829 | uA | tt | 37.829 | 37.829 | met with the core extracted |
| Output power over supply power at 20 uA, code 3 | at least 40 | 44.804 | % | tt | 44.804 | 44.804 | met with the core extracted (stretch) |
| Mean output at code 0 | at most 4.76 | 4.7502 | V | tt | 4.7502 | 4.7502 | met with the core extracted |
| Mean output at code 7 | at least 5.32 | 5.3386 | V | tt | 5.3386 | 5.3386 | met with the core extracted |
| Smallest step between adjacent codes, which also makes the codes monotonic | at least 0.056 | 0.068769 | V | tt | 0.068769 | 0.068769 | met with the core extracted |
| Largest step between adjacent codes | at most 0.104 | 0.095185 | V | tt | 0.095185 | 0.095185 | met with the core extracted |
| Open-loop output at the pump bench's load | at least 5.1, at most 5.45 | 5.3128 | V | ff_hot | 5.3128 | 5.3128 | met with the core extracted |
| Largest reverse over forward charge of any switch, open loop near 5.3 V | at most 10 | 0.22375 | % | ff_hot | 0.22375 | 0.22375 | met with the core extracted |
| Largest reverse over forward charge of any switch, stretch | at most 5 | 0.22375 | % | ff_hot | 0.22375 | 0.22375 | met with the core extracted (stretch) |
| Model open-loop output against the transistors, at the pump bench's load | at most 3 | 0.679 | % | ff_hot | 0.1383 | 0.679 | met (model against the extracted core) |
| Smallest step between adjacent codes, model in closed loop at 20 uA | at least 0.056 | 0.072234 | V | tt | 0.072234 | 0.075906 | met (model fitted on the extracted core) |
| Largest step between adjacent codes, model in closed loop at 20 uA | at most 0.104 | 0.095723 | V | ss_cold | 0.091985 | 0.095723 | met (model fitted on the extracted core) |
| Largest voltage across any MIM capacitor in regulation | at most 5 | 4.0413 | V | ff_hot | 3.8763 | 4.0413 | met with the core extracted |
| Largest forward bias of any stage junction in regulation | at most 0.4 | 0.19808 | V | ff_hot | 0.13835 | 0.19808 | met with the core extracted |
| Largest forward bias of any stage junction from enable to regulation | at most 0.4 | 0.19874 | V | ff_hot | 0.18109 | 0.19874 | met with the core extracted |
| Largest forward bias of any stage junction, open loop | at most 0.4 | 0.14929 | V | ff_hot | 0.14929 | 0.14929 | met with the core extracted |
| Largest gate-oxide voltage of a stage MOS from enable to regulation | at most 5.5 | 4.4571 | V | ff_hot | 3.8969 | 4.4571 | met with the core extracted |
| Largest gate-oxide voltage of a stage MOS, open loop | at most 5.5 | 4.3475 | V | ff_hot | 4.3475 | 4.3475 | met with the core extracted |
| Largest drain, source or well junction voltage of a stage MOS, open loop | at most 10.5 | 6.037 | V | ff_hot | 6.037 | 6.037 | met with the core extracted |
| Share of clock cycles pumped in regulation at 20 uA | at most 90 | 23.33 | % | ss_cold | 13.615 | 23.33 | met with the core extracted |
| Share of clock cycles pumped over the last 1.5 us of start-up | at most 90 | 33.275 | % | ss_cold | 7.3777 | 33.275 | met with the core extracted |
| Smallest plate-edge swing of the gate-drive pairs over their plates' swing, from the first plate edge | at least 90 | 93.899 | % | ss_cold | 93.899 | 94.89 | met with the core extracted |
| Time V1 spends below VDD after enable | at most 1.5 | 1.0149 | us | ss_cold | 0.86253 | 1.0149 | met with the core extracted |
| Spread of the six bottom-plate crossings at a phase change | at most 0.2 | 0.04 | ns | ff_hot | 0.04 | 0.04 | met with the core extracted |

## 4. Layout

Every analog block of both top cells is drawn by a Magic Tcl script from the kit's device
generators (`layout/`). The table below gives their sizes and the row of each block's own
configuration in `signoff/`, each from `signoff run` on this machine (zero DRC errors in the
KLayout deck and Magic's full rules, LVS match). The whole-circuit benches simulate every
analog block as extracted, capacitance only, and the controller as its netlist mapped to kit
cells. The top level is not drawn yet, so the wires between blocks are estimated capacitors in
`ccp_top` and `ccp3_top`. A picture of each drawn cell is in `doc/` (`layout_CELL.png`).

| Cell | Size | Area | Row of its own configuration |
|---|---|---|---|
| ccp_clkgen | 9.00 x 28.25 um | 254.25 um2 | P1 to P2 dead time at least 0 ns (0.065 ns at ff_hot, extracted, loaded by four plate drivers) |
| ccp_clkbuf | 9.00 x 16.30 um | 146.70 um2 | Slowest plate edge on a real stage at most 1.0 ns (0.21 ns at tt, 0.21 ns at ss_cold, 0.23 ns at ff_hot, extracted) |
| ccp_stage | 149.5 x 215.4 um | 32,201 um2 | Largest junction forward bias at most 0.4 V (0.162 to 0.176 V over tt, ss_cold and ff_hot, worst at tt, extracted, stage 1 open loop at 20 uA) |
| ccp_divider | 222.0 x 66.4 um | 14,743 um2 | Threshold of code 3 from 3.967 to 3.987 V (3.9743 to 3.9774 V, extracted, comparator as its load) |
| ccp3_divider | 260.5 x 69.9 um | 18,210 um2 | Threshold of code 3 from 4.947 to 4.972 V (4.9584 to 4.9615 V, extracted, comparator and reservoir as its load) |
| ccp_tapsel | 88.0 x 15.0 um | 1,320 um2 | placed whole in both dividers, judged by their rows |
| ccp_comparator | 82.7 x 33.45 um | 2,766 um2 | Decision at 2 mV at most 10 ns (1.08 ns at ff_hot to 5.62 ns at ss_cold, extracted, TAP through 250 kohm) |
| ccp_cout | 158.3 x 264.4 um | 41,844 um2 | Capacitance at least 35 pF (60.7 pF at ss_cold to 76.3 pF at ff_hot, extracted) |
| ccp3_cout | 236.0 x 365.8 um | 86,329 um2 | Capacitance at least 35 pF (58.3 pF at ss_cold to 73.3 pF at ff_hot, extracted, series pair with MID held by 388 kohm) |

The divider string is one row of 1 um wide res_high_po units with a dummy at each end, read
from the schematic by `layout/common/divider.tcl`. The comparator's input pair is a
common-centroid row (D A B B A D) and its StrongARM latch is mirrored about its axis. The
reservoirs are arrays of the flying capacitors' 28.4 um MIM unit; ccp3's stacks a
cap_mim_m3_2 unit on each cap_mim_m3_1 unit, with the shared plate brought out as MID.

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
