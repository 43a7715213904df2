* ==============================================================================
* ccp_comparator.spice  Clocked skip comparator for the pump
* ==============================================================================

* CMP is high while TAP is below VREF, which asks for the next pump cycle.

.subckt ccp_comparator CLK TAP VREF CMP VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* reference resistor, about 830 kohm
XRB1 VDD rb1  VSS sky130_fd_pr__res_high_po w=0.35 l=220
XRB2 rb1 rb2  VSS sky130_fd_pr__res_high_po w=0.35 l=220
XRB3 rb2 rb3  VSS sky130_fd_pr__res_high_po w=0.35 l=220
XRB4 rb3 bias VSS sky130_fd_pr__res_high_po w=0.35 l=220

* long-channel mirror, diode 2 : tail 4 : bleed reference 1
XMB  bias  bias  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT  tail  bias  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR  pbias bias  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2     as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP  pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4     as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------

* input pair, area set by offset
XM1  pre_tap TAP  tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1.25 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM2  pre_ref VREF tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1.25 as=2.32 ad=2.32 ps=16.58 pd=16.58

* The bleed sources carry half of each branch current, so the diode loads run
* at half current and half width. That doubles the gain at the same output
* common mode, which the StrongARM pair needs at ss_cold, and divides the load
* and latch offsets by two.
XM3  pre_tap pre_tap VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM4  pre_ref pre_ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM5  pre_tap pbias   VDD VDD sky130_fd_pr__pfet_01v8     w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM6  pre_ref pbias   VDD VDD sky130_fd_pr__pfet_01v8     w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

XM10 sa_tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair
XM11 sa_da pre_tap sa_tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM12 sa_db pre_ref sa_tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cross-coupled pair
XM13 sa_a sa_b sa_da VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM14 sa_b sa_a sa_db VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM15 sa_a sa_b VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM16 sa_b sa_a VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58

* precharge
XM17 sa_a  CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM18 sa_b  CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM19 sa_da CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM20 sa_db CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------

* Each StrongARM output sees one inverter, so that its load does not depend on
* the state held in the latch. A latch input on the output node gave hysteresis.
XM21 decide_a sa_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM22 decide_a sa_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM23 decide_b sa_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM24 decide_b sa_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM25 set_n    decide_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM26 set_n    decide_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM27 reset_n  decide_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM28 reset_n  decide_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* set side, NAND of set_n and hold_b
XM30 hold    set_n  VDD     VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM31 hold    hold_b VDD     VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM32 hold    set_n  set_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM33 set_mid hold_b VSS     VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* reset side, NAND of reset_n and hold
XM34 hold_b    reset_n VDD       VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM35 hold_b    hold    VDD       VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM36 hold_b    reset_n reset_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM37 reset_mid hold    VSS       VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* output inverter, and a dummy to balance the latch
XM40 CMP   hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM41 CMP   hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM42 dummy hold   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM43 dummy hold   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Plain capacitors stand for routing until the block is drawn.
CW1 pre_tap VSS 2f
CW2 pre_ref VSS 2f
CW3 sa_a    VSS 1f
CW4 sa_b    VSS 1f
CW5 CMP     VSS 3f
CW6 TAP     VSS 2f

.ends ccp_comparator
