* widen test input: stages with no MOS at all
.subckt ccp_clkbuf IN OUT VDD VSS
XMN3 OUT S2 VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 as=9.86 ad=9.86 ps=47.14 pd=38.64
.ends ccp_clkbuf
