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
*
* The main switches take their gates from two unloaded pairs on the stage's
* own plates, never from the loaded flying nodes: GA and GB swing IN to
* IN + VDD and drive the NMOS, HA and HB swing OUT - VDD to OUT and drive the
* PMOS. A flying node carries the whole packet, so while the output of a
* stage is still below its input, a gate tied to the opposite node swings too
* little and both switch pairs starve. The pairs take IN and OUT on pins of
* their own (ING, OUTG), apart from the main and replica pins.

.subckt ccp_stage INA INB OUTA OUTB INR OUTR ING OUTG CKA CKB CLK VDD VSS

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
* W = 2 k C (VSP - V2) / (T ISR) with the pairs driving the gates: k = 3.80
* fitted by make sizing at tt, C = 9.75 pF, T = 100 ns, VSP the gate level at
* which a switch stops conducting forward, ISR at the pairs' swing. It gives
* 6.3 um NMOS and 21.0 um PMOS, where the output is flat. The width sweep of
* make widths halves both: reverse charge at ff_hot 4.4 % against 8.0 %,
* open-loop output within 0.3 % of the sweep's maximum at every corner.
XMNA FA GB INA  pw sky130_fd_pr__nfet_g5v0d10v5 w=3.15  l=0.5 as=0.91 ad=0.91 ps=6.88 pd=6.88
XMNB FB GA INB  pw sky130_fd_pr__nfet_g5v0d10v5 w=3.15  l=0.5 as=0.91 ad=0.91 ps=6.88 pd=6.88
XMPA FA HB OUTA nw sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5 as=3.26 ad=3.26 ps=23.08 pd=23.08
XMPB FB HA OUTB nw sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5 as=3.26 ad=3.26 ps=23.08 pd=23.08

* ------------------------------------------------------------------------------
* Gate-drive pairs
* ------------------------------------------------------------------------------
* GA and HA ride CKA, GB and HB ride CKB, so a switch's gate moves with the
* plate of the opposite branch, as the flying node did. The swing is VDD
* times C over C plus the node load (switch gate with overlap and Miller,
* pair devices, wiring), and must stay above 0.9 VDD at cap-low MIM. The caps
* were sized for switches twice the present width, which the widening bench
* runs, so there too the pairs swing nearly a full VDD.
* 0.5 pF against the NMOS gate
XCGA GA CKA sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCGB GB CKB sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* 0.77 pF against the PMOS gate, 40 to 55 fF at 22.5 um with overlap and Miller
XCHA HA CKA sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCHB HB CKB sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
* Unloaded, the pair devices only restore the low node each half cycle.
XMGA GA GB ING  pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMGB GB GA ING  pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHA HA HB OUTG nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHB HB HA OUTG nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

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
* The cell is drawn and simulated as extracted, so the elements that stood in
* for the layout are gone: LVS refuses the ideal capacitors (CJPW pw-nw 150f,
* CWA/CWB 20f on FA/FB, CPA/CPB 180f on the plates) and the kit's ps2dn diode
* XDNW (VSS to nw), which Magic extracts only under a photodiode marker. The
* extracted netlist carries the wells as capacitance and no diode: pw to nw
* about 180 fF (p-well over deep n-well), nw to VSS about 360 fF (deep n-well
* to substrate). Forward bias of every junction is held by the stage and pump
* benches.

.ends ccp_stage
