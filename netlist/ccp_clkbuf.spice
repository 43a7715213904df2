* ==============================================================================
* ccp_clkbuf.spice  Tapered driver for one flying-capacitor bottom plate
* ==============================================================================

.subckt ccp_clkbuf IN OUT VDD VSS

* The first two stages are skewed toward a falling OUT (strong XMN1 and XMP2,
* weak XMP1 and XMN2). This advances the falling plate by about the NOR dead
* time, so the rising and falling plates of a phase change cross together.
*
* The plate's top node floats through an edge, so the driver sees the bottom
* plate and the node parasitics (under 1 pF), not the 9.75 pF MIM.

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* each phase drives two of these
XMN1 S1  IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 as=0.186 ad=0.186 ps=1.86 pd=1.86
* weak for the skew
XMP1 S1  IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8  l=0.15 nf=1 as=0.232 ad=0.232 ps=2.18 pd=2.18

* ------------------------------------------------------------------------------
* Middle stage
* ------------------------------------------------------------------------------
* weak for the skew, slows only the XMP3 turn-on
XMN2 S2  S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
* about 4x taper into XMN3 plus XMP3
XMP2 S2  S1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.8  l=0.15 nf=2 as=0.986 ad=1.972 ps=8.38 pd=16.76

* ------------------------------------------------------------------------------
* Plate driver
* ------------------------------------------------------------------------------
XMN3 OUT S2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4  l=0.15 nf=2 as=0.928 ad=1.856 ps=7.98 pd=15.96
* HVT against the leakage at 125 C, widened to hold the plate edges
XMP3 OUT S2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 nf=4 as=4.64 ad=5.80 ps=32.58 pd=40.96

.ends ccp_clkbuf
