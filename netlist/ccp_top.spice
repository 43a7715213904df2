* ==============================================================================
* ccp_top.spice  Regulated 4.0 V gate-drive charge pump
* ==============================================================================

.subckt ccp_top VDD VSS CLK EN TRIM0 TRIM1 TRIM2 VREF VOUT READY

* ------------------------------------------------------------------------------
* Control and clock path
* ------------------------------------------------------------------------------
XCTRL CLK EN CMP TRIM0 TRIM1 TRIM2 PUMP_EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+     READY VDD VSS ccp_ctrl
XGEN  CLK PUMP_EN P1 P2 VDD VSS ccp_clkgen

* P1 drives the A plate of stage 1 and the B plate of stage 2
XB1A P1 CK1A VDD VSS ccp_clkbuf
XB1B P2 CK1B VDD VSS ccp_clkbuf
XB2A P2 CK2A VDD VSS ccp_clkbuf
XB2B P1 CK2B VDD VSS ccp_clkbuf

* ------------------------------------------------------------------------------
* Pump
* ------------------------------------------------------------------------------
XS1 VDD  VDD  VMID VMID VDD  VMID VDD  VMID CK1A CK1B CLK VDD VSS ccp_stage
XS2 VMID VMID VOUT VOUT VMID VOUT VMID VOUT CK2A CK2B CLK VDD VSS ccp_stage

XCO VOUT VSS ccp_cout

* ------------------------------------------------------------------------------
* Regulation
* ------------------------------------------------------------------------------
XDIV VOUT TAP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VDD VSS ccp_divider
XCMP CLK TAP VREF CMP VDD VSS ccp_comparator

* estimated wire loads
CWM VMID VSS 50f
CWO VOUT VSS 80f

.ends ccp_top
