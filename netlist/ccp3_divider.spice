* ==============================================================================
* ccp3_divider.spice  Output divider of the 5.0 V pump
* ==============================================================================

* The string is res_high_po of one width, as in ccp_divider: fine units
* (l 2.5 um) around the taps, long units (l 35.52 um, ten fine units) away
* from them. It is 1306 fine units, 1.55 Mohm, and draws 3.2 uA at 5.0 V.
*
* The load switch's gate oxide is rated 5.5 V and sees the whole of VOUT at
* turn-on, so the span stops at 5.32 V. HALF, 653 units above VSS, holds the
* shared plate of the series reservoir at half of VOUT for DC.
*
* Tap k sits n(k) fine units above VSS, and VOUT crosses its threshold when
* TAP = 1.2 V, at 1.2 * 1306 / n(k). The mean output sits 23 to 45 mV above
* the threshold, by code, from the share of the ripple that the skip loop
* leaves (trim bench at tt).
*
* code  n(k)  threshold (V)
*   0    333   4.706
*   1    327   4.793
*   2    321   4.882
*   3    316   4.959
*   4    310   5.055
*   5    305   5.138
*   6    300   5.224
*   7    295   5.313

.subckt ccp3_divider VOUT HALF TAP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VDD VSS

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------
* Typed out by scripts/gen_divider_string.tcl ccp3, down to the last lower unit
* layout/common/divider.tcl reads these lines and draws the units in their order

* VOUT to HALF, 653 units (65 long, 3 fine)
XRH1    VOUT       upper_1    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH2    upper_1    upper_2    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH3    upper_2    upper_3    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH4    upper_3    upper_4    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH5    upper_4    upper_5    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH6    upper_5    upper_6    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH7    upper_6    upper_7    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH8    upper_7    upper_8    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH9    upper_8    upper_9    VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH10   upper_9    upper_10   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH11   upper_10   upper_11   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH12   upper_11   upper_12   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH13   upper_12   upper_13   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH14   upper_13   upper_14   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH15   upper_14   upper_15   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH16   upper_15   upper_16   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH17   upper_16   upper_17   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH18   upper_17   upper_18   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH19   upper_18   upper_19   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH20   upper_19   upper_20   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH21   upper_20   upper_21   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH22   upper_21   upper_22   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH23   upper_22   upper_23   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH24   upper_23   upper_24   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH25   upper_24   upper_25   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH26   upper_25   upper_26   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH27   upper_26   upper_27   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH28   upper_27   upper_28   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH29   upper_28   upper_29   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH30   upper_29   upper_30   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH31   upper_30   upper_31   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH32   upper_31   upper_32   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH33   upper_32   upper_33   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH34   upper_33   upper_34   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH35   upper_34   upper_35   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH36   upper_35   upper_36   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH37   upper_36   upper_37   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH38   upper_37   upper_38   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH39   upper_38   upper_39   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH40   upper_39   upper_40   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH41   upper_40   upper_41   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH42   upper_41   upper_42   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH43   upper_42   upper_43   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH44   upper_43   upper_44   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH45   upper_44   upper_45   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH46   upper_45   upper_46   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH47   upper_46   upper_47   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH48   upper_47   upper_48   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH49   upper_48   upper_49   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH50   upper_49   upper_50   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH51   upper_50   upper_51   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH52   upper_51   upper_52   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH53   upper_52   upper_53   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH54   upper_53   upper_54   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH55   upper_54   upper_55   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH56   upper_55   upper_56   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH57   upper_56   upper_57   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH58   upper_57   upper_58   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH59   upper_58   upper_59   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH60   upper_59   upper_60   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH61   upper_60   upper_61   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH62   upper_61   upper_62   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH63   upper_62   upper_63   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH64   upper_63   upper_64   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH65   upper_64   upper_65   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRH66   upper_65   upper_66   VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRH67   upper_66   upper_67   VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRH68   upper_67   HALF       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* HALF to tap0, 320 units (32 long)
XRU1    HALF       middle_1   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU2    middle_1   middle_2   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU3    middle_2   middle_3   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU4    middle_3   middle_4   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU5    middle_4   middle_5   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU6    middle_5   middle_6   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU7    middle_6   middle_7   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU8    middle_7   middle_8   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU9    middle_8   middle_9   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU10   middle_9   middle_10  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU11   middle_10  middle_11  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU12   middle_11  middle_12  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU13   middle_12  middle_13  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU14   middle_13  middle_14  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU15   middle_14  middle_15  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU16   middle_15  middle_16  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU17   middle_16  middle_17  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU18   middle_17  middle_18  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU19   middle_18  middle_19  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU20   middle_19  middle_20  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU21   middle_20  middle_21  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU22   middle_21  middle_22  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU23   middle_22  middle_23  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU24   middle_23  middle_24  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU25   middle_24  middle_25  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU26   middle_25  middle_26  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU27   middle_26  middle_27  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU28   middle_27  middle_28  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU29   middle_28  middle_29  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU30   middle_29  middle_30  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU31   middle_30  middle_31  VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRU32   middle_31  tap0       VSS sky130_fd_pr__res_high_po w=1 l=35.52

* tap0 to tap1, 6 units
XRT01   tap0       tap0_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT02   tap0_1     tap0_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT03   tap0_2     tap0_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT04   tap0_3     tap0_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT05   tap0_4     tap0_5     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT06   tap0_5     tap1       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap1 to tap2, 6 units
XRT11   tap1       tap1_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT12   tap1_1     tap1_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT13   tap1_2     tap1_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT14   tap1_3     tap1_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT15   tap1_4     tap1_5     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT16   tap1_5     tap2       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap2 to tap3, 5 units
XRT21   tap2       tap2_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT22   tap2_1     tap2_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT23   tap2_2     tap2_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT24   tap2_3     tap2_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT25   tap2_4     tap3       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap3 to tap4, 6 units
XRT31   tap3       tap3_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT32   tap3_1     tap3_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT33   tap3_2     tap3_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT34   tap3_3     tap3_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT35   tap3_4     tap3_5     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT36   tap3_5     tap4       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap4 to tap5, 5 units
XRT41   tap4       tap4_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT42   tap4_1     tap4_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT43   tap4_2     tap4_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT44   tap4_3     tap4_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT45   tap4_4     tap5       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap5 to tap6, 5 units
XRT51   tap5       tap5_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT52   tap5_1     tap5_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT53   tap5_2     tap5_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT54   tap5_3     tap5_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT55   tap5_4     tap6       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* tap6 to tap7, 5 units
XRT61   tap6       tap6_1     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT62   tap6_1     tap6_2     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT63   tap6_2     tap6_3     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT64   tap6_3     tap6_4     VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRT65   tap6_4     tap7       VSS sky130_fd_pr__res_high_po w=1 l=2.5

* lower string, 295 units (29 long, 5 fine)
XRL1    tap7       lower_1    VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRL2    lower_1    lower_2    VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRL3    lower_2    lower_3    VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRL4    lower_3    lower_4    VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRL5    lower_4    lower_5    VSS sky130_fd_pr__res_high_po w=1 l=2.5
XRL6    lower_5    lower_6    VSS sky130_fd_pr__res_high_po w=1 l=35.52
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
XRL31   lower_30   lower_31   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL32   lower_31   lower_32   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL33   lower_32   lower_33   VSS sky130_fd_pr__res_high_po w=1 l=35.52
XRL34   lower_33   VSS        VSS sky130_fd_pr__res_high_po w=1 l=35.52

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* A capacitive divider across tap3 that matches the string (ratio 0.24), so a
* VOUT step reaches the taps within a few nanoseconds. The lower one is
* smaller than the ratio asks, because the string's own capacitance also
* loads tap3. XCT sees VOUT - 1.2 V, 3.9 V at code 7.
XCT tap3 VOUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCB tap3 VSS  sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* ------------------------------------------------------------------------------
* Tap switches
* ------------------------------------------------------------------------------
XSEL tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 TAP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5
+    SEL6 SEL7 VDD VSS ccp_tapsel

.ends ccp3_divider
