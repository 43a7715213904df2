* ==============================================================================
* ccp_clkgen.spice  Clock gate and two-phase non-overlap latch
* ==============================================================================

.subckt ccp_clkgen CLK PUMP_EN P1 P2 VDD VSS

* ------------------------------------------------------------------------------
* Gating switch
* ------------------------------------------------------------------------------
* PUMP_EN only moves while CLK is high, when CLKB and G are both low, so the
* gated clock G cannot glitch.

* clock inverter, light load on CLK
XMN1 CLKB CLK     VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58
* 2x the NMOS for equal edges
XMP1 CLKB CLK     VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58

* enable inverter, static within a phase
XMN2 ENB  PUMP_EN VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58
* 2x the NMOS
XMP2 ENB  PUMP_EN VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58

* transmission gate, about 1 kohm into the 30 fF of G
XMN3 G    PUMP_EN CLKB VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58
* 2x the NMOS for a flat on-resistance
XMP3 G    ENB     CLKB VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58
* holds G low while skipping, never fights CLKB
XMN4 G    ENB     VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58

* ------------------------------------------------------------------------------
* Non-overlap latch
* ------------------------------------------------------------------------------
* gated clock complement, sized like the clock inverter
XMN5 GB   G       VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58
* 2x the NMOS
XMP5 GB   G       VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58

* P1 = NOR(GB, P2)
* pull-down, drops P1 well ahead of the P2 rise
XMN6 P1   GB      VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58
* cross-coupled pull-down, same as XMN6
XMN7 P1   P2      VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58
* series pull-up, 6x the NMOS because its rise is the dead time
XMP6 N1   GB      VDD  VDD sky130_fd_pr__pfet_01v8 w=12  l=0.15 as=3.48  ad=3.48  ps=24.58 pd=24.58
* series pull-up, same as XMP6
XMP7 P1   P2      N1   VDD sky130_fd_pr__pfet_01v8 w=12  l=0.15 as=3.48  ad=3.48  ps=24.58 pd=24.58

* P2 = NOR(G, P1), mirror of the P1 gate
* same as XMN6
XMN8 P2   G       VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58
* same as XMN7
XMN9 P2   P1      VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58
* same as XMP6
XMP8 N2   G       VDD  VDD sky130_fd_pr__pfet_01v8 w=12  l=0.15 as=3.48  ad=3.48  ps=24.58 pd=24.58
* same as XMP7
XMP9 P2   P1      N2   VDD sky130_fd_pr__pfet_01v8 w=12  l=0.15 as=3.48  ad=3.48  ps=24.58 pd=24.58

.ends ccp_clkgen
