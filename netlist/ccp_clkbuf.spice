* ==============================================================================
* ccp_clkbuf.spice  Tapered driver for one flying-capacitor bottom plate
* ==============================================================================

.subckt ccp_clkbuf IN OUT VDD VSS

* The first two stages are skewed toward a falling OUT (strong XMN1 and XMP2,
* weak XMP1 and XMN2). This advances the falling plate by about the NOR dead
* time, so the rising and falling plates of a phase change cross together.

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* small, each phase drives two of these
XMN1 S1  IN VSS VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=1  as=1.16  ad=1.16  ps=8.58  pd=8.58
* weak for the skew
XMP1 S1  IN VDD VDD sky130_fd_pr__pfet_01v8 w=5   l=0.15 nf=1  as=1.45  ad=1.45  ps=10.58 pd=10.58

* ------------------------------------------------------------------------------
* Middle stage
* ------------------------------------------------------------------------------
* weak for the skew, slows only the XMP3 turn-on
XMN2 S2  S1 VSS VSS sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=2  as=2.32  ad=2.32  ps=17.16 pd=9.16
* about 4x taper into XMN3 plus XMP3
XMP2 S2  S1 VDD VDD sky130_fd_pr__pfet_01v8 w=36  l=0.15 nf=4  as=10.44 ad=10.44 ps=56.32 pd=38.32

* ------------------------------------------------------------------------------
* Plate driver
* ------------------------------------------------------------------------------
* 0.71 ns fall at ss_cold into 5.9 pF, 0.80 ns at ff_hot into 7.5 pF
XMN3 OUT S2 VSS VSS sky130_fd_pr__nfet_01v8 w=34  l=0.15 nf=8  as=9.86  ad=9.86  ps=47.14 pd=38.64
* 0.84 ns rise at ss_cold, 0.61 ns at ff_hot, 3.8x the NMOS
XMP3 OUT S2 VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=16 as=37.12 ad=37.12 ps=153.3 pd=137.3

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* plain C because these stand for wiring, OUT runs to the plate
CW1 S1  VSS 3f
CW2 S2  VSS 10f
CWO OUT VSS 40f

.ends ccp_clkbuf
