* ==============================================================================
* ccp_stage.spice  Cross-coupled doubler stage with well rails
* ==============================================================================
* Every NMOS of the cell but the start-up clamp sits in one isolated p-well
* (pw) over deep n-well, and every PMOS in one n-well (nw) that also ties the
* deep n-well. Each well is held where the flying nodes will go, not where
* they are: nw at IN + VDD, the peak of a node, and pw at OUT - VDD, its
* valley. Two unloaded replica doublers make the rails. They take IN and OUT on
* their own pins (INR, OUTR), so that the switch ammeters of the pump bench
* see the switches alone.

.subckt ccp_stage INA INB OUTA OUTB INR OUTR CKA CKB CLK VDD VSS

* ------------------------------------------------------------------------------
* Flying capacitors
* ------------------------------------------------------------------------------
* 6 x 1.63 pF units a branch (9.75 pF), top plate on the flying node
XCA1 FA CKA sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
XCA2 FA CKA sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
XCA3 FA CKA sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
XCA4 FA CKA sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
XCA5 FA CKA sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
XCA6 FA CKA sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
XCB1 FB CKB sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
XCB2 FB CKB sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
XCB3 FB CKB sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
XCB4 FB CKB sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
XCB5 FB CKB sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
XCB6 FB CKB sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* W = 2 k C (VSP - V2) / (T ISR), k = 3.55 fitted by make sizing at tt,
* C = 9.75 pF, T = 100 ns, ISR per um at VGS = VDD and VSB = 0 (held wells)
* NMOS: VSP - V2 = 0.83 V, ISR = 91.6 A/m, W = 6.3 um
XMNA FA FB INA  pw sky130_fd_pr__nfet_g5v0d10v5 w=6.3  l=0.5 as=1.83 ad=1.83 ps=13.18 pd=13.18
XMNB FB FA INB  pw sky130_fd_pr__nfet_g5v0d10v5 w=6.3  l=0.5 as=1.83 ad=1.83 ps=13.18 pd=13.18
* PMOS: V1 - VSP = 0.97 V, ISR = 29.7 A/m, W = 22.6 um
XMPA FA FB OUTA nw sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.5 as=6.53 ad=6.53 ps=45.58 pd=45.58
XMPB FB FA OUTB nw sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.5 as=6.53 ad=6.53 ps=45.58 pd=45.58

* ------------------------------------------------------------------------------
* Start-up clamp
* ------------------------------------------------------------------------------
* Holds OUT within a threshold of IN while the next stage pulls on it, and is
* off once the stage pumps. It sits in the substrate, not in pw, because the
* p-well rail follows OUT - VDD down at start-up and its body effect would
* leave the clamp without drive.
XMC  INA INA OUTA VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* ------------------------------------------------------------------------------
* Replica clock
* ------------------------------------------------------------------------------
* A NOR latch splits the clock into phases X and Y whose highs never overlap.
* The p-well replica takes X and Y, so its two nodes are never high together
* and its NMOS pair cannot lift the p-well rail. The n-well replica takes their
* complements, whose lows never overlap, so its PMOS pair cannot pull the
* n-well rail down. The replicas run whenever CLK does, EN or not, so the
* rails are settled before the first main edge after a long disable.
XRN1 rck   CLK   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XRN2 rck   CLK   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRI1 rckb  rck   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XRI2 rckb  rck   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* X = NOR(rck, Y)
XRX1 rxmid rck   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
XRX2 RX    RY    rxmid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
XRX3 RX    rck   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRX4 RX    RY    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* Y = NOR(rckb, X)
XRY1 rymid rckb  VDD   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
XRY2 RY    RX    rymid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
XRY3 RY    rckb  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRY4 RY    RX    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* complements for the n-well replica
XRC1 RXB   RX    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XRC2 RXB   RX    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRC3 RYB   RY    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XRC4 RYB   RY    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* n-well rail, IN + VDD
* ------------------------------------------------------------------------------
* 0.5 pF units; unloaded, the plates only move the node parasitics
XCRA ra RXB sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCRB rb RYB sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XMRNA ra rb INR pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRNB rb ra INR pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRPA ra rb nw  nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRPB rb ra nw  nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* p-well rail, OUT - VDD
* ------------------------------------------------------------------------------
XCQA qa RX sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCQB qb RY sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XMQNA qa qb pw   pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMQNB qb qa pw   pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMQPA qa qb OUTR nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMQPB qb qa OUTR nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* Well junctions and wire loads
* ------------------------------------------------------------------------------
* The cell is drawn (layout/ccp_stage.tcl) and simulated as extracted, so the
* elements that stood in for the layout are gone: LVS refuses the ideal
* capacitors (CJPW pw-nw 150f, CWA/CWB 20f on FA/FB, CPA/CPB 180f on the
* plates) and the kit's ps2dn diode XDNW (VSS to nw), which Magic extracts
* only under a photodiode marker. The extracted netlist carries the wells as
* capacitance and no diode: pw to nw about 130 fF (p-well over deep n-well),
* nw to VSS about 280 fF (deep n-well to substrate). Forward bias of every
* junction is held by the stage and pump benches.

.ends ccp_stage
