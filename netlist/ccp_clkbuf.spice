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
XMN1 S1  IN VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=0.15 nf=1  as=1.45  ad=1.45  ps=10.72 pd=10.72
* weak for the skew
XMP1 S1  IN VDD VDD sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 nf=1  as=1.812 ad=1.812 ps=13.22 pd=13.22

* ------------------------------------------------------------------------------
* Middle stage
* ------------------------------------------------------------------------------
* weak for the skew, slows only the XMP3 turn-on
XMN2 S2  S1 VSS VSS sky130_fd_pr__nfet_01v8 w=12   l=0.15 nf=3  as=3.48  ad=3.48  ps=25.74 pd=13.74
* about 4x taper into XMN3 plus XMP3
XMP2 S2  S1 VDD VDD sky130_fd_pr__pfet_01v8 w=54   l=0.15 nf=6  as=15.66 ad=15.66 ps=84.48 pd=57.48

* ------------------------------------------------------------------------------
* Plate driver
* ------------------------------------------------------------------------------
* 0.72 ns fall at ss_cold into 8.7 pF, 0.80 ns at ff_hot into 11.2 pF
XMN3 OUT S2 VSS VSS sky130_fd_pr__nfet_01v8 w=51   l=0.15 nf=12 as=14.79 ad=14.79 ps=70.71 pd=57.96
* 0.85 ns rise at ss_cold, 0.62 ns at ff_hot, 3.8x the NMOS
XMP3 OUT S2 VDD VDD sky130_fd_pr__pfet_01v8 w=192  l=0.15 nf=24 as=55.68 ad=55.68 ps=230   pd=206

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* plain C because these stand for wiring, OUT runs to the plate
CW1 S1  VSS 3f
CW2 S2  VSS 10f
CWO OUT VSS 40f

.ends ccp_clkbuf
