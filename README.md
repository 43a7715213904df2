# ccp: regulated 4.0 V gate-drive charge pump

ccp is a regulated 4.0 V, 20 uA charge pump for SKY130. It drives the gate of
an on-chip NMOS high-side load switch from a 1.62 to 1.98 V supply over
-40 to 125 C. Two cross-coupled doubler stages on 5 V devices pump the supply
to about three times VDD. A res_high_po divider, a trim mux and a clocked
comparator skip clock cycles to hold the output at the selected code. The
flying capacitors are 9.75 pF a branch and the output reservoir 62.5 pF. The
switches are sized by the time-response method for reverse current, and the
NMOS of both stages sit in isolated p-wells whose wells follow the flying
nodes.

## 1. Block diagram

```
 CLK ──┬──────────────────────────────┬──────────────────┐
 EN ──►│ ccp_ctrl (logic) ◄── CMP ────┤ ccp_comparator   │◄── VREF 1.2 V
 TRIM ►│ sync, PUMP_EN latch,         │ preamp, StrongARM│
       │ tap decode                   │ SR latch         │◄── TAP
       │PUMP_EN        │SEL[7:0]      └──────────────────┘      ▲
       ▼               ▼                                        │
 ccp_clkgen          ccp_divider (res_high_po string, 8 TGs) ───┘
 (gating switch,       ▲
  NOR latch)           │ VOUT
   │P1   │P2           │
 ccp_clkbuf x 4 (one per flying capacitor)
   │     │             │
 VDD ─► ccp_stage1 ─ VMID ─► ccp_stage2 ─► VOUT ── ccp_cout 62.5 pF
```

## 2. Ports

The top cell `ccp_top` (`netlist/ccp_top.spice`) has these ports.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| CLK | input | 10 MHz clock, 50% duty |
| EN | input | enable, asynchronous, high is on; hold low for two CLK cycles after VDD is valid |
| TRIM0..TRIM2 | input | output code, 3'b011 gives 4.0 V; a change is taken at the next clock |
| VREF | input | 1.2 V reference, gate load only |
| VOUT | output | regulated output, 3.7 to 4.4 V by code |

READY is not built yet.

## 3. Results

The table below is the `spec/table.md` of the sign-off run that `.ci/run` made on a clean clone of
commit f863114 (31 minutes on 8 cores). Every figure comes from the schematic: no block is drawn yet,
and the rows that the specification sets on extracted stages are judged on the schematic until
they are. Rows not measured belong to the model, the logic bench and the logic flow, which are
not built yet. Open rows are listed with their figures in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated output at 20 uA into 50 pF, default code, typical | at least 3.88, at most 4.12 | 4.0039 | V | tt | 4.0039 | 4.0039 | met on the schematic |
| Regulated output at 20 uA into 50 pF, default code | at least 3.88, at most 4.12 | 4.0294 | V | ff_hot | 3.9863 | 4.0294 | met on the schematic |
| Output ripple at 20 uA into 50 pF, peak to peak | at most 0.2 | 0.15399 | V | ff_hot | 0.078873 | 0.15399 | met on the schematic |
| Mean output at the default code before trim, every mismatch sample | at least 3.88, at most 4.12 | 4.0452 | V | ff_hot sample 1 | 3.9821 | 4.0452 | met on the schematic |
| Time from enable to 90% of the final output at 20 uA | at most 10 | 7.6123 | us | ss_cold | 2.5007 | 7.6123 | met on the schematic |
| Supply current in regulation with no load | at most 80 | 14.012 | uA | tt | 14.012 | 14.012 | met on the schematic |
| Output at code 0, low end of the trim span | at most 3.7 | 3.6788 | V | tt | 3.6788 | 3.6788 | met on the schematic |
| Output at code 7, high end of the trim span | at least 4.4 | 4.4096 | V | tt | 4.4096 | 4.4096 | met on the schematic |
| Smallest step between adjacent codes | at least 0.07 | 0.083734 | V | tt | 0.083734 | 0.083734 | met on the schematic |
| Largest step between adjacent codes | at most 0.13 | 0.12862 | V | tt | 0.12862 | 0.12862 | met on the schematic |
| Largest reverse over forward charge of any switch, open loop at 20 uA | at most 10 | 3.1105 | % | ff_hot | 2.338 | 3.1105 | met on the schematic |
| Reverse over forward charge, stretch goal | at most 5 | 3.1105 | % | ff_hot | 2.338 | 3.1105 | met on the schematic (stretch) |
| Open-loop output drop at 20 uA with every switch twice as wide | at most 2 | 0.5507 | % | ss_cold | 0.5507 | 0.5507 | met on the schematic |
| Power efficiency in regulation at 20 uA | at least 45 | 48.756 | % | tt | 48.756 | 48.756 | met on the schematic (stretch) |
| Model against transistors, open-loop output at 20 uA | at most 3 |  | % |  |  |  | not measured |
| Failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Largest forward bias of any stage junction in regulation | at most 0.4 | 0.91654 | V | ff_hot | 0.41384 | 0.91654 | missed on the schematic |
| Largest forward bias of any stage junction from enable to regulation | at most 0.4 | 1.3147 | V | tt | 1.2578 | 1.3147 | missed on the schematic |
| Largest forward bias of any stage junction, open loop at 20 uA | at most 0.4 | 0.15784 | V | ss_cold | 0.11533 | 0.15784 | met on the schematic |
| Spread of the four bottom-plate crossings at a phase change | at most 0.2 | 0.029 | ns | ss_cold | 0.007 | 0.029 | met on the schematic |
| Largest terminal-to-terminal voltage of a stage MOS, open loop | at most 5.5 | 2.0439 | V | ff_hot | 1.7082 | 2.0439 | met on the schematic |
| Time constant from VOUT to TAP, worst code | at most 30 | 3.925 | ns | ss_cold | 2.4295 | 3.925 | met on the schematic |
| Share of clock cycles pumped in regulation at 20 uA | at most 90 | 32.69 | % | ss_cold | 13.315 | 32.69 | met on the schematic |
| Share of clock cycles pumped over the last 1.5 us of start-up | at most 90 | 33.181 | % | ss_cold | 13.317 | 33.181 | met on the schematic |
| Enable to the first pumped cycle after a 3 us disable | at most 150 | 110.66 | ns | tt | 110.66 | 110.66 | met on the schematic |
| Output 2 us after a re-enable from a decayed output | at least 3.88, at most 4.12 | 3.9994 | V | tt | 3.9994 | 3.9994 | met on the schematic |
| Fastest 10-90% bottom-plate edge | at least 0.5 | 0.61969 | ns | ff_hot | 0.61969 | 0.71695 | met on the schematic |
| Slowest 10-90% bottom-plate edge | at most 1 | 0.85384 | ns | ss_cold | 0.71874 | 0.85384 | met on the schematic |
| Plate crossing spread of the clock path alone | at most 0.2 | 0.1386 | ns | ff_hot | 0.0092 | 0.1386 | met on the schematic |
| Clock to CMP with TAP 2 mV from VREF | at most 10 | 2.2603 | ns | ss_cold | 0.44463 | 2.2603 | met on the schematic |
| Failed checks of the controller's transistor-level deck | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

## 4. Layout

The three cells of the core are drawn: the clock generator, the bottom-plate driver and the
stage. The table below gives their sizes, each from `signoff run` on the cell's own
configuration in `signoff/` on this machine (zero DRC errors in the KLayout deck and Magic's
full rules, LVS match). The whole-circuit benches simulate all three as extracted, capacitance
only. The divider, comparator, output capacitor and controller are simulated as schematics.
A picture of each drawn cell is in `doc/` (`layout_CELL.png`).

| Cell | Size | Area | Row of its own configuration |
|---|---|---|---|
| ccp_clkgen | 9.00 x 28.25 um | 254.25 um2 | P1 to P2 dead time at least 0 ns (0.065 ns at ff_hot, extracted, loaded by four plate drivers) |
| ccp_clkbuf | 9.00 x 16.30 um | 146.70 um2 | Slowest plate edge on a real stage at most 1.0 ns (0.21 ns at tt, 0.21 ns at ss_cold, 0.23 ns at ff_hot, extracted) |
| ccp_stage | 137.5 x 196.0 um | 26,950 um2 | Largest junction forward bias at most 0.4 V (0.143 to 0.154 V over tt, ss_cold and ff_hot, worst at tt, extracted, stage 1 open loop at 20 uA) |

## 5. Use

Two commands set up and check the project on a fresh machine. Each first
runs `.ci/setup`, which installs missing tools from Debian's packages:

| Command | What it does |
|---|---|
| `make regulate` | builds the controller netlist and runs the main bench (regulation at the typical corner) |
| `make test` | builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/` |

`make sizing` reruns the switch-sizing fit recorded in `doc/sizing.rst`, and
`make layout` draws the finished cells into `build/layout/` with Magic.
`make pictures` renders each drawn cell from its GDS into `doc/layout_CELL.png`
with KLayout, in the PDK's layer colours, at 600 pixels on the long side.

## 6. Tools

The project needs ngspice, Yosys, Icarus Verilog, Magic, Tcl with tcllib, make, the
sky130A PDK under `PDK_ROOT`, and the sign-off command `signoff`. The layout pictures
and their unit test also need the KLayout Python module of the interpreter named by
`PYTHON_EXE` (python3 if unset), which `.ci/setup` installs from PyPI when it is missing. `signoff` is
the project's sign-off: only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `.ci/run` prints. The locked limits are in
`signoff/ccp.limits.toml`, an exact copy of the project's lock.

## 7. Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit per block, and `ccp_top`; the divider's string is typed out by `scripts/gen_divider_string.tcl` |
| `rtl/` | `ccp_ctrl.sv`, mapped to sky130_fd_sc_hd by `scripts/synth_ctrl.tcl` |
| `bench/` | ngspice decks of every bench |
| `layout/` | Magic Tcl scripts that draw each finished cell from the PDK's device generators, with their shared drawing procs in `layout/common/` |
| `scripts/` | Tcl scripts (logic mapping, SPICE writer, widen bench) and the Python script that renders the layout pictures |
| `signoff/` | sign-off configurations (`ccp.toml` for the whole pump, one of kind analog per drawn cell), locked limits and pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design failures, switch sizing, and the layout pictures that `make pictures` renders |
