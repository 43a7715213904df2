* widen test input: an extracted stage whose switch gates come from gate-drive pairs
.subckt ccp_stage INA INB OUTA OUTB INR OUTR ING OUTG CKA CKB CLK VDD VSS
X48 fa gb INA pw sky130_fd_pr__nfet_g5v0d10v5 ad=1.827 pd=13.18 as=1.827 ps=13.18 w=6.3 l=0.5
X12 fa hb OUTA nw sky130_fd_pr__pfet_g5v0d10v5 ad=6.525 pd=45.58 as=6.525 ps=45.58 w=22.5 l=0.5
X5 ga gb ING pw sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 hb ha OUTG nw sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X7 ga CKA sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends ccp_stage
