* widen test input: a stage that is never closed
.subckt ccp_stage INA INB OUTA OUTB INR OUTR CKA CKB CLK VDD VSS
XMNA FA FB INA pw sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
