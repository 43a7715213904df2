* ==============================================================================
* ccp3_top.spice  Regulated 5.0 V three-stage gate-drive charge pump
* ==============================================================================

.subckt ccp3_top VDD VSS CLK EN TRIM0 TRIM1 TRIM2 VREF VOUT READY

* ------------------------------------------------------------------------------
* Control and clock path
* ------------------------------------------------------------------------------
XCTRL CLK EN CMP TRIM0 TRIM1 TRIM2 PUMP_EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+     READY VDD VSS ccp_ctrl
XGEN  CLK PUMP_EN P1 P2 VDD VSS ccp_clkgen

* Adjacent stages take opposite phases, as in ccp_top
XB1A P1 CK1A VDD VSS ccp_clkbuf
XB1B P2 CK1B VDD VSS ccp_clkbuf
XB2A P2 CK2A VDD VSS ccp_clkbuf
XB2B P1 CK2B VDD VSS ccp_clkbuf
XB3A P1 CK3A VDD VSS ccp_clkbuf
XB3B P2 CK3B VDD VSS ccp_clkbuf

* ------------------------------------------------------------------------------
* Pump
* ------------------------------------------------------------------------------
XS1 VDD VDD V1   V1   VDD V1   VDD V1   CK1A CK1B CLK VDD VSS ccp_stage
XS2 V1  V1  V2   V2   V1  V2   V1  V2   CK2A CK2B CLK VDD VSS ccp_stage
XS3 V2  V2  VOUT VOUT V2  VOUT V2  VOUT CK3A CK3B CLK VDD VSS ccp_stage

XCO VOUT HALF VSS ccp3_cout

* ------------------------------------------------------------------------------
* Regulation
* ------------------------------------------------------------------------------
XDIV VOUT HALF TAP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VDD VSS ccp3_divider
XCMP CLK TAP VREF CMP VDD VSS ccp_comparator

* estimated wire loads
CW1 V1   VSS 50f
CW2 V2   VSS 50f
CWO VOUT VSS 80f

.ends ccp3_top
