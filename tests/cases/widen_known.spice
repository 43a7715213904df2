* widen test input: a stage whose main switches double and nothing else
.subckt ccp_stage INA INB OUTA OUTB INR OUTR CKA CKB CLK VDD VSS
XMNA FA FB INA pw sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMPA FA FB OUTA nw sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5
+ as=3.48 ad=3.48 ps=24.58 pd=24.58
XMNB FB FA INB pw sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=0.5 AS=0.725 AD=0.725 PS=5.58 PD=5.58
XMC INA INA OUTA pw sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRNA ra rb INA pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCA1 FA CKA sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
.ends ccp_stage
.subckt ccp_clkbuf IN OUT VDD VSS
XMNA OUT S2 VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 as=9.86 ad=9.86 ps=47.14 pd=38.64
.ends ccp_clkbuf
