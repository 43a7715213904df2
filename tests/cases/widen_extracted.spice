* widen test input: an extracted stage, switches found by their nodes
.subckt ccp_stage INA INB OUTA OUTB INR OUTR CKA CKB CLK VDD VSS
X17 INB fa fb pw sky130_fd_pr__nfet_g5v0d10v5 ad=1.83 pd=13.18 as=1.83 ps=13.18 w=6.3 l=0.5
X37 fa fb OUTA nw sky130_fd_pr__pfet_g5v0d10v5 ad=6.53 pd=45.58 as=6.53 ps=45.58 w=22.5 l=0.5
X21 OUTA INA INA VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X32 ra rb INR pw sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X13 rb ra nw nw sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 fa VSS 4e-14
.ends ccp_stage
