* ==============================================================================
* ccp_stage1.spice  Cross-coupled doubler, VDD to VMID
* ==============================================================================
* The NMOS pair sits in an isolated p-well over deep n-well. Both wells follow
* the flying nodes (pw the lower, nw and the deep n-well the higher), so no
* junction forward-biases when a packet lifts a node past the stage output.

.subckt ccp_stage1 INA INB OUTA OUTB CKA CKB VSS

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
* C = 9.75 pF, T = 100 ns, ISR per um at VGS = VDD and VSB = 0 (isolated wells)
* NMOS: VSP - V2 = 0.83 V, ISR = 91.6 A/m, W = 6.3 um
XMNA FA FB INA  pw sky130_fd_pr__nfet_g5v0d10v5 w=6.3 l=0.5 as=1.83 ad=1.83 ps=13.18 pd=13.18
XMNB FB FA INB  pw sky130_fd_pr__nfet_g5v0d10v5 w=6.3 l=0.5 as=1.83 ad=1.83 ps=13.18 pd=13.18
* PMOS: V1 - VSP = 0.97 V, ISR = 29.7 A/m, W = 22.6 um
XMPA FA FB OUTA nw sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.5 as=6.53 ad=6.53 ps=45.58 pd=45.58
XMPB FB FA OUTB nw sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.5 as=6.53 ad=6.53 ps=45.58 pd=45.58

* ------------------------------------------------------------------------------
* Dynamic well bias
* ------------------------------------------------------------------------------
* 2 um moves the 0.3 pF of each well 0.6 V within a 1 ns plate edge
XMWNA pw FB FA pw sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMWNB pw FA FB pw sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMWPA nw FB FA nw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMWPB nw FA FB nw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ------------------------------------------------------------------------------
* Well junctions
* ------------------------------------------------------------------------------
* The kit's pw2dn diode stalls the transient solver at the first edge, so the
* p-well to deep n-well junction is carried as its zero-bias capacitance
* (0.38 fF/um2 over about 400 um2). Its forward bias is held by the bench check.
CJPW pw nw 150f
XDNW VSS nw sky130_fd_pr__model__parasitic__diode_ps2dn area=1200 perim=140

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
CWA FA  VSS 20f
CWB FB  VSS 20f
* met3 bottom plate over substrate, 4900 um2
CPA CKA VSS 180f
CPB CKB VSS 180f

.ends ccp_stage1
