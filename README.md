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

RESULTS_TABLE

## 4. Use

Two commands set up and check the project on a fresh machine:

| Command | What it does |
|---|---|
| `make regulate` | builds the controller netlist and runs the main bench (regulation at the typical corner) |
| `make test` | builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/` |

`make sizing` reruns the switch-sizing fit recorded in `doc/sizing.rst`.

## 5. Tools

The project needs ngspice, Yosys, Icarus Verilog, Tcl with tcllib, make, the
sky130A PDK under `PDK_ROOT`, and the sign-off command `signoff`. `signoff` is
the project's sign-off: only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `.ci/run` prints. The locked limits are in
`signoff/ccp.limits.toml`, an exact copy of the project's lock.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit per block, and `ccp_top` |
| `rtl/` | `ccp_ctrl.sv`, mapped to sky130_fd_sc_hd by `scripts/synth_ctrl.tcl` |
| `bench/` | ngspice decks of every bench |
| `scripts/` | Tcl scripts: logic mapping, SPICE writer, widen bench |
| `signoff/` | sign-off configuration, locked limits and pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design failures, switch sizing |
