* ==============================================================================
* drive.inc  Supplies, clock, reference and the controller
* ==============================================================================
* The including deck sets the enable (ENS) and trim (T0S to T2S) sources and
* places the top cell as XTOP between VDD and VSSI. The bench buffers use VDRV.

* ------------------------------------------------------------------------------
* Supplies and drivers
* ------------------------------------------------------------------------------
.include bench/supply.inc

VCLK CLKS 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
XBC  CLKS 0 0 VDRV VDRV CLK  sky130_fd_sc_hd__buf_2
XBE  ENS  0 0 VDRV VDRV EN   sky130_fd_sc_hd__buf_2
XB0  T0S  0 0 VDRV VDRV TR0  sky130_fd_sc_hd__buf_2
XB1  T1S  0 0 VDRV VDRV TR1  sky130_fd_sc_hd__buf_2
XB2  T2S  0 0 VDRV VDRV TR2  sky130_fd_sc_hd__buf_2
VREFS REFS 0 1.2
RREF  REFS VREF 10k

* ------------------------------------------------------------------------------
* Controller netlist and READY load
* ------------------------------------------------------------------------------
.include build/ccp_ctrl.spice
CRDY READY VSSI 20f
