* ccp_divider testbench
* ==============================================================================
* divider.sp  Divider taps and step response, every code
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and output
* ------------------------------------------------------------------------------

VDDA  vdd_src   0      {vdd}
RDDA  vdd_src   vdd    1
VDDL  vdd_logic 0      {vdd}

* Each 1 us slot selects one code. VOUT steps up 50 mV at 520 ns into the slot
* and back at 950 ns. The output reservoir sits on VOUT.
VOUT  vout_src  0      PULSE(4.0 4.05 520n 1n 1n 429n 1u)
ROUT  vout_src  vout   1
COUT  vout      0      100p

* ------------------------------------------------------------------------------
* One-hot code from the controller
* ------------------------------------------------------------------------------

VS0   sel0_src  0      PULSE({vdd} 0 1u 1n 1n 7u 100u)
VS1   sel1_src  0      PULSE(0 {vdd} 1u 1n 1n 999n 100u)
VS2   sel2_src  0      PULSE(0 {vdd} 2u 1n 1n 999n 100u)
VS3   sel3_src  0      PULSE(0 {vdd} 3u 1n 1n 999n 100u)
VS4   sel4_src  0      PULSE(0 {vdd} 4u 1n 1n 999n 100u)
VS5   sel5_src  0      PULSE(0 {vdd} 5u 1n 1n 999n 100u)
VS6   sel6_src  0      PULSE(0 {vdd} 6u 1n 1n 999n 100u)
VS7   sel7_src  0      PULSE(0 {vdd} 7u 1n 1n 999n 100u)
XB0   sel0_src  0 0 vdd_logic vdd_logic sel0 sky130_fd_sc_hd__buf_1
XB1   sel1_src  0 0 vdd_logic vdd_logic sel1 sky130_fd_sc_hd__buf_1
XB2   sel2_src  0 0 vdd_logic vdd_logic sel2 sky130_fd_sc_hd__buf_1
XB3   sel3_src  0 0 vdd_logic vdd_logic sel3 sky130_fd_sc_hd__buf_1
XB4   sel4_src  0 0 vdd_logic vdd_logic sel4 sky130_fd_sc_hd__buf_1
XB5   sel5_src  0 0 vdd_logic vdd_logic sel5 sky130_fd_sc_hd__buf_1
XB6   sel6_src  0 0 vdd_logic vdd_logic sel6 sky130_fd_sc_hd__buf_1
XB7   sel7_src  0 0 vdd_logic vdd_logic sel7 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Divider and its comparator load
* ------------------------------------------------------------------------------

XDUT  vout tap sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd 0 ccp_divider

VCK   clk_src   0      PULSE(0 {vdd} 9.5n 1n 1n 49n 100n)
XBCK  clk_src   0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2
VREF  vref_src  0      1.2
RREF  vref_src  vref   10k
XCMP  clk tap vref cmp vdd 0 ccp_comparator
XLD   cmp 0 0 vdd_logic vdd_logic cmp_load sky130_fd_sc_hd__buf_1

.tran 0.5n 8u

.control
run

.include bench/divider.inc
.endc

.end
