* ==============================================================================
* ccp_divider.spice  Output divider string and trim tap selector
* ==============================================================================

* The string is res_high_po of one width (w 1 um), so tap ratios hold over
* process and temperature. Fine units (l 2.5 um, 1.19 kohm with its head at
* tt) sit around the taps. Away from them, each long unit (l 35.52 um) stands
* for ten fine units. It is longer than ten fine bodies because it has one head
* instead of ten. The string is 1.12 Mohm and draws 3.6 uA at 4.0 V.
*
* The head has no temperature coefficient in the kit model, unlike the body,
* so a long unit drifts against ten fine units (-0.7 % at -40 C, +1.3 % at
* 125 C). Long units sit both above and below the taps, and the thresholds at
* ss_cold and ff_hot stay within 4 mV of those of a string of fine units.
*
* Tap k sits n(k) fine units above VSS in a string of 938, and VOUT crosses
* its threshold when TAP = 1.2 V, at 1.2 * 938 / n(k).
*
* code  n(k)  threshold (V)
*   0    308   3.655
*   1    299   3.765
*   2    291   3.868
*   3    283   3.977
*   4    276   4.078
*   5    269   4.184
*   6    262   4.296
*   7    256   4.397
*
* In closed loop the mean output sits above the threshold by an amount that
* differs from code to code and moves in steps with the skip pattern. A tap
* move of one unit can also shift the means of later codes in
* the trim testbench, so every placement is checked there.
*
* To move every threshold, change the unit count of the upper string (each
* unit moves a threshold by 1.2 / n(k), about 4 mV). To move one threshold,
* move its tap along the string (about 13 mV a unit).

.subckt ccp_divider VOUT TAP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VDD VSS

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------
* Typed out by scripts/gen_divider_string.tcl, down to the last lower unit
* layout/common/divider.tcl reads these lines and draws the units in their order

* upper string, 630 units (63 long)
XRU1    VOUT       upper_1    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU2    upper_1    upper_2    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU3    upper_2    upper_3    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU4    upper_3    upper_4    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU5    upper_4    upper_5    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU6    upper_5    upper_6    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU7    upper_6    upper_7    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU8    upper_7    upper_8    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU9    upper_8    upper_9    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU10   upper_9    upper_10   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU11   upper_10   upper_11   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU12   upper_11   upper_12   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU13   upper_12   upper_13   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU14   upper_13   upper_14   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU15   upper_14   upper_15   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU16   upper_15   upper_16   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU17   upper_16   upper_17   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU18   upper_17   upper_18   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU19   upper_18   upper_19   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU20   upper_19   upper_20   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU21   upper_20   upper_21   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU22   upper_21   upper_22   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU23   upper_22   upper_23   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU24   upper_23   upper_24   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU25   upper_24   upper_25   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU26   upper_25   upper_26   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU27   upper_26   upper_27   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU28   upper_27   upper_28   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU29   upper_28   upper_29   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU30   upper_29   upper_30   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU31   upper_30   upper_31   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU32   upper_31   upper_32   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU33   upper_32   upper_33   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU34   upper_33   upper_34   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU35   upper_34   upper_35   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU36   upper_35   upper_36   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU37   upper_36   upper_37   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU38   upper_37   upper_38   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU39   upper_38   upper_39   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU40   upper_39   upper_40   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU41   upper_40   upper_41   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU42   upper_41   upper_42   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU43   upper_42   upper_43   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU44   upper_43   upper_44   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU45   upper_44   upper_45   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU46   upper_45   upper_46   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU47   upper_46   upper_47   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU48   upper_47   upper_48   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU49   upper_48   upper_49   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU50   upper_49   upper_50   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU51   upper_50   upper_51   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU52   upper_51   upper_52   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU53   upper_52   upper_53   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU54   upper_53   upper_54   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU55   upper_54   upper_55   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU56   upper_55   upper_56   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU57   upper_56   upper_57   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU58   upper_57   upper_58   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU59   upper_58   upper_59   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU60   upper_59   upper_60   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU61   upper_60   upper_61   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU62   upper_61   upper_62   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU63   upper_62   tap0       VSS sky130_fd_pr__res_high_po w=1 l=35.52

* tap0 to tap1, 9 units
XRT01   tap0       tap0_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT02   tap0_1     tap0_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT03   tap0_2     tap0_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT04   tap0_3     tap0_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT05   tap0_4     tap0_5     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT06   tap0_5     tap0_6     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT07   tap0_6     tap0_7     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT08   tap0_7     tap0_8     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT09   tap0_8     tap1       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap1 to tap2, 8 units
XRT11   tap1       tap1_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT12   tap1_1     tap1_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT13   tap1_2     tap1_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT14   tap1_3     tap1_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT15   tap1_4     tap1_5     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT16   tap1_5     tap1_6     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT17   tap1_6     tap1_7     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT18   tap1_7     tap2       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap2 to tap3, 8 units
XRT21   tap2       tap2_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT22   tap2_1     tap2_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT23   tap2_2     tap2_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT24   tap2_3     tap2_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT25   tap2_4     tap2_5     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT26   tap2_5     tap2_6     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT27   tap2_6     tap2_7     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT28   tap2_7     tap3       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap3 to tap4, 7 units
XRT31   tap3       tap3_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT32   tap3_1     tap3_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT33   tap3_2     tap3_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT34   tap3_3     tap3_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT35   tap3_4     tap3_5     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT36   tap3_5     tap3_6     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT37   tap3_6     tap4       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap4 to tap5, 7 units
XRT41   tap4       tap4_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT42   tap4_1     tap4_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT43   tap4_2     tap4_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT44   tap4_3     tap4_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT45   tap4_4     tap4_5     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT46   tap4_5     tap4_6     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT47   tap4_6     tap5       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap5 to tap6, 7 units
XRT51   tap5       tap5_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT52   tap5_1     tap5_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT53   tap5_2     tap5_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT54   tap5_3     tap5_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT55   tap5_4     tap5_5     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT56   tap5_5     tap5_6     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT57   tap5_6     tap6       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap6 to tap7, 6 units
XRT61   tap6       tap6_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT62   tap6_1     tap6_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT63   tap6_2     tap6_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT64   tap6_3     tap6_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT65   tap6_4     tap6_5     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT66   tap6_5     tap7       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* lower string, 256 units (25 long, 6 fine)
XRL1    tap7       lower_1    VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRL2    lower_1    lower_2    VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRL3    lower_2    lower_3    VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRL4    lower_3    lower_4    VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRL5    lower_4    lower_5    VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRL6    lower_5    lower_6    VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRL7    lower_6    lower_7    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL8    lower_7    lower_8    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL9    lower_8    lower_9    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL10   lower_9    lower_10   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL11   lower_10   lower_11   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL12   lower_11   lower_12   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL13   lower_12   lower_13   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL14   lower_13   lower_14   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL15   lower_14   lower_15   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL16   lower_15   lower_16   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL17   lower_16   lower_17   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL18   lower_17   lower_18   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL19   lower_18   lower_19   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL20   lower_19   lower_20   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL21   lower_20   lower_21   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL22   lower_21   lower_22   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL23   lower_22   lower_23   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL24   lower_23   lower_24   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL25   lower_24   lower_25   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL26   lower_25   lower_26   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL27   lower_26   lower_27   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL28   lower_27   lower_28   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL29   lower_28   lower_29   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL30   lower_29   lower_30   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL31   lower_30   VSS        VSS sky130_fd_pr__res_high_po w=1 l=35.52

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* The string alone gives TAP a 40 ns time constant and a long tail. The two
* capacitors make a divider across tap3 that matches the string, so a VOUT step
* reaches every tap within a few nanoseconds. The lower one is smaller than
* the resistor ratio asks, because the string's own capacitance also loads tap3.
* Their values are 0.51 pF and 0.86 pF.
XCT tap3 VOUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCB tap3 VSS  sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5

* ------------------------------------------------------------------------------
* Tap switches
* ------------------------------------------------------------------------------
XSEL tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 TAP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5
+    SEL6 SEL7 VDD VSS ccp_tapsel

.ends ccp_divider
