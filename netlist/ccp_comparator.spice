* ==============================================================================
* ccp_comparator.spice  Clocked skip comparator for the pump
* ==============================================================================

* CMP is high while TAP is below VREF, which asks for the next pump cycle.
*
* Input offset at TAP is about 2.0 mV sigma by the kit's matching constants
* (input pair 1.5, StrongARM pair 0.8, latch 0.7, bleed 0.6, loads 0.5 mV,
* with a preamp gain of 6 to 7.5) and 2.2 mV over 10 mismatch samples.

.subckt ccp_comparator CLK TAP VREF CMP VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 880 kohm, 1.3 uA at tt
XRB1 VDD   rb1   VSS sky130_fd_pr__res_high_po w=0.35 l=220
XRB2 rb1   rb2   VSS sky130_fd_pr__res_high_po w=0.35 l=220
XRB3 rb2   rb3   VSS sky130_fd_pr__res_high_po w=0.35 l=220
XRB4 rb3   bias  VSS sky130_fd_pr__res_high_po w=0.35 l=220

* mirror 2 : 4 : 1, long channel for ratio accuracy, tail 2.6 uA at tt
* unit devices repeated, so that each draws its own mismatch
XMB1 bias  bias  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMB2 bias  bias  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT1 tail  bias  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT2 tail  bias  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT3 tail  bias  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT4 tail  bias  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR  pbias bias  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2     as=0.29 ad=0.29 ps=2.58 pd=2.58

* bleed reference, same size as the bleed sources
XMP  pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4     as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------

* near weak inversion for gain, area for 1.5 mV offset sigma
XM1  pre_tap TAP     tail VSS sky130_fd_pr__nfet_01v8     w=8 l=1.25 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM2  pre_ref VREF    tail VSS sky130_fd_pr__nfet_01v8     w=8 l=1.25 as=2.32 ad=2.32 ps=16.58 pd=16.58

* The bleed sources carry half of each branch current, so the diode loads run
* at half current and half width. That doubles the gain at the same output
* common mode (0.71 V at ss_cold, the least the StrongARM pair can take) and
* halves the load and latch offsets at TAP.
XM3  pre_tap pre_tap VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8    as=0.58 ad=0.58 ps=4.58  pd=4.58
XM4  pre_ref pre_ref VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8    as=0.58 ad=0.58 ps=4.58  pd=4.58
XM5  pre_tap pbias   VDD  VDD sky130_fd_pr__pfet_01v8     w=1 l=4    as=0.29 ad=0.29 ps=2.58  pd=2.58
XM6  pre_ref pbias   VDD  VDD sky130_fd_pr__pfet_01v8     w=1 l=4    as=0.29 ad=0.29 ps=2.58  pd=2.58

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* clocked tail, decision in 2.3 ns at ss_cold
XM10 sa_tail CLK     VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58

* low threshold for overdrive at 0.71 V, kept small to limit kickback
XM11 sa_da   pre_tap sa_tail VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=1    as=0.58  ad=0.58  ps=4.58 pd=4.58
XM12 sa_db   pre_ref sa_tail VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=1    as=0.58  ad=0.58  ps=4.58 pd=4.58

* cross-coupled pair, L 0.3 for latch offset
XM13 sa_a    sa_b    sa_da   VSS sky130_fd_pr__nfet_01v8     w=1   l=0.3  as=0.29  ad=0.29  ps=2.58 pd=2.58
XM14 sa_b    sa_a    sa_db   VSS sky130_fd_pr__nfet_01v8     w=1   l=0.3  as=0.29  ad=0.29  ps=2.58 pd=2.58
XM15 sa_a    sa_b    VDD     VDD sky130_fd_pr__pfet_01v8     w=1   l=0.3  as=0.29  ad=0.29  ps=2.58 pd=2.58
XM16 sa_b    sa_a    VDD     VDD sky130_fd_pr__pfet_01v8     w=1   l=0.3  as=0.29  ad=0.29  ps=2.58 pd=2.58

* precharge, 50 ns available
XM17 sa_a    CLK     VDD     VDD sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM18 sa_b    CLK     VDD     VDD sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM19 sa_da   CLK     VDD     VDD sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM20 sa_db   CLK     VDD     VDD sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------

* A buffer on each StrongARM output keeps its load independent of the state
* held in the latch. The latch inputs placed directly on those nodes gave a
* hysteresis larger than 2 mV at TAP.
XM21 decide_a  sa_a     VDD       VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM22 decide_a  sa_a     VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM23 decide_b  sa_b     VDD       VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM24 decide_b  sa_b     VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM25 set_n     decide_a VDD       VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM26 set_n     decide_a VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XM27 reset_n   decide_b VDD       VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM28 reset_n   decide_b VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* set side, NAND of set_n and hold_b
XM30 hold      set_n    VDD       VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM31 hold      hold_b   VDD       VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM32 hold      set_n    set_mid   VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM33 set_mid   hold_b   VSS       VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* reset side, NAND of reset_n and hold
XM34 hold_b    reset_n  VDD       VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM35 hold_b    hold     VDD       VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM36 hold_b    reset_n  reset_mid VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM37 reset_mid hold     VSS       VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* output driver for two cell inputs, and its dummy on the other latch node
XM40 CMP       hold_b   VDD       VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
XM41 CMP       hold_b   VSS       VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XM42 dummy     hold     VDD       VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
XM43 dummy     hold     VSS       VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Plain capacitors stand for routing until the block is drawn.
CW1  pre_tap VSS 2f
CW2  pre_ref VSS 2f
CW3  sa_a    VSS 1f
CW4  sa_b    VSS 1f
CW5  CMP     VSS 3f
CW6  TAP     VSS 2f

.ends ccp_comparator
