* ==============================================================================
* ccp_comparator.spice  Clocked skip comparator for the pump
* ==============================================================================

* CMP is high while TAP is below VREF, which asks for the next pump cycle.
*
* Input offset at TAP is about 2.0 mV sigma by the kit's matching constants
* (input pair 1.5, StrongARM pair 0.8, latch 0.7, bleed 0.6, loads 0.5 mV,
* with a preamp gain of 6 to 7.5) and 2.2 mV over 10 mismatch samples of
* the schematic.

.subckt ccp_comparator CLK TAP VREF CMP VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 880 kohm, 1.3 uA at tt, as 34 units of one size in one row with a dummy on
* VSS at each end (LVS drops the dummies). The width stays 0.35 um, because the
* bias current need not track the divider and 1 um units would take nine times
* the area.
XRB1  VDD   rb1   VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB2  rb1   rb2   VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB3  rb2   rb3   VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB4  rb3   rb4   VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB5  rb4   rb5   VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB6  rb5   rb6   VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB7  rb6   rb7   VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB8  rb7   rb8   VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB9  rb8   rb9   VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB10 rb9   rb10  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB11 rb10  rb11  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB12 rb11  rb12  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB13 rb12  rb13  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB14 rb13  rb14  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB15 rb14  rb15  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB16 rb15  rb16  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB17 rb16  rb17  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB18 rb17  rb18  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB19 rb18  rb19  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB20 rb19  rb20  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB21 rb20  rb21  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB22 rb21  rb22  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB23 rb22  rb23  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB24 rb23  rb24  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB25 rb24  rb25  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB26 rb25  rb26  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB27 rb26  rb27  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB28 rb27  rb28  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB29 rb28  rb29  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB30 rb29  rb30  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB31 rb30  rb31  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB32 rb31  rb32  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB33 rb32  rb33  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03
XRB34 rb33  bias  VSS sky130_fd_pr__res_high_po w=0.35 l=25.03

* mirror 2 : 4 : 1, long channel for ratio accuracy, tail 2.6 uA at tt
* unit devices repeated, so that each draws its own mismatch, in one row as
* B T T R T T B on one centroid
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
* Each side is two w=4 units in the common-centroid row D A B B A D, with
* dummies on VSS at the ends (not listed, LVS drops them)
XM1A pre_tap TAP     tail VSS sky130_fd_pr__nfet_01v8     w=4 l=1.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM1B pre_tap TAP     tail VSS sky130_fd_pr__nfet_01v8     w=4 l=1.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM2A pre_ref VREF    tail VSS sky130_fd_pr__nfet_01v8     w=4 l=1.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM2B pre_ref VREF    tail VSS sky130_fd_pr__nfet_01v8     w=4 l=1.25 as=1.16 ad=1.16 ps=8.58 pd=8.58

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

* clocked tail, decision in 5.6 ns at ss_cold as drawn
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

.ends ccp_comparator
