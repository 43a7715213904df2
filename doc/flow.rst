=====================================
ccp_ctrl logic flow
=====================================

The controller ccp_ctrl (enable synchroniser, skip latch and tap select) is
placed and routed on sky130_fd_sc_hd by the stock OpenROAD-flow-scripts flow
of the kit, platform sky130hd. The routed block is judged by three rows of
the specification: routing faults, worst setup slack and worst hold slack,
each over the slow and fast corners.

1. Operation
============

``make flow``, or ``tclsh flow/run.tcl run``, empties ``build/flow`` and runs
the flow's own Makefile from synthesis to the final GDS, with the design
configuration ``flow/config.mk``. Every result, report and log of the flow
is written under ``build/flow``. The script then reads two reports of the
run and prints the three figures as ``name = number``. The bench ``flow`` of
the sign-off configuration runs the same command once, with no corner,
because the flow times its own Liberty corners.

The figures are built from these reports.

==================  =======================================  ================================================
Figure              Reports                                  Content
==================  =======================================  ================================================
violations          ``5_route_drc.rpt``, ``6_corners.rpt``   violations left by the detailed router, unrouted
                                                             signal nets and antenna violations, added
setup_slack_ns      ``6_corners.rpt``                        worst setup slack of the two corners
hold_slack_ns       ``6_corners.rpt``                        worst hold slack of the two corners
==================  =======================================  ================================================

``6_corners.rpt`` is written by ``flow/corners.tcl`` at the end of the
flow's final report, on the extracted parasitics of the routed block. A
missing report, a missing corner or count, or any line that cannot be read
stops the script with an error and no figure.

The skip latch is transparent while CLK is high, and CMP reaches it after
the latch has opened, so the latch borrows time in every cycle. OpenSTA
reports a borrowing latch input at exactly zero slack and carries the
borrowed time on to the paths that leave the latch. The setup figure
therefore leaves out latch inputs that borrow within their limit, and a
latch input that misses is counted. The flow's own ``6_finish.rpt`` gives
0.00 ns as the worst setup slack for the same reason.

2. Settings
===========

The table gives the settings of the run, from the design configuration and
the SDC.

=============================  ===============================================
Setting                        Value
=============================  ===============================================
Die                            50 x 50 um, core 5 to 45 um (snapped to rows)
Corners                        slow: ss, -40 C, 1.60 V; fast: ff, 100 C, 1.95 V
Synthesis Liberty              tt, 25 C, 1.80 V (platform default)
Timing derate                  0.95 early, 1.05 late, cells and nets
Hold repair margin             0.1 ns
Timing repair after the tree   in ``flow/post_cts.tcl``, with the SDC read again
conb_1 padding                 one site on each side, before every legalisation
Router seed                    1
Threads                        ``nproc``
=============================  ===============================================

The slow and fast Liberty files are taken from the PDK's
``sky130_fd_sc_hd/lib``. At 1.6 V the cells are slower cold than hot, and at
1.95 V faster hot than cold, so each corner is the extreme of the supply and
temperature range of the pump.

Port budgets count from the mean clock arrival at the registers, through
the ``at_mean_arrival`` helper of the sign-off tools. That arrival exists
only once the clock tree is built, so the flow skips its own repair after
clock tree synthesis and repairs timing after the SDC has been read again.
The tie cell conb_1 next to some cells breaks rule npc.2 of the kit's DRC,
so it is padded in each step that legalises the placement.

3. Constraints
==============

The clock is CLK at 100 ns (10 MHz) with 0.2 ns of setup and 0.05 ns of hold
uncertainty. Inputs are driven by sky130_fd_sc_hd__buf_2 and every output is
loaded with 20 fF for the gates and wire of the analog blocks. The table
gives the budget of each port group.

========================  ==========================================================
Ports                     Budget
========================  ==========================================================
CMP                       input at 0 to 10 ns, the comparator's decision time
EN                        asynchronous, at most 10 ns to the first synchroniser flop,
                          no hold check
TRIM, other inputs        input at 0 to 50 ns, taken at the next rising edge
PUMP_EN                   steady 1 ns before the falling edge, for the gating switch
SEL, other outputs        out by 50 ns, leaving half a period for the tap to settle
========================  ==========================================================

Ports are found by direction, so a port added to ccp_ctrl falls under the
register rule of its direction without a change to the SDC.

4. Results
==========

The figures below are from the flow bench of ``signoff run
signoff/ccp.toml`` at commit 688caa5, with READY in ccp_ctrl, on this
machine (8 cores shared with the other benches). The flow took 62 s of wall
time.

The table gives the worst slack of each corner.

==========  ===============  ===============
Corner      Setup slack, ns  Hold slack, ns
==========  ===============  ===============
slow        9.426            0.593
fast        9.776            0.149
==========  ===============  ===============

The worst setup slack of both corners is the 10 ns bound on EN. In the
earlier run without READY (commit 3c41a62 with the flow added), the PUMP_EN
output met its falling-edge budget by 36.7 ns at the slow corner and the
SEL registers by 48.1 ns, and the worst hold slack was the step from the
first to the second synchroniser flop at the fast corner; those paths were
not reread in the run above.

The routed block is clean, as the table shows.

==============================  =====
Item                            Count
==============================  =====
Detailed-route violations       0
Unrouted signal nets            0
Antenna violations              0
==============================  =====

Synthesis gives 26 cells (327.8 um2). The placed block adds 15 port
buffers (5 input, 10 output), the clock tree and 16 tap cells, for 543 um2
and 36 % of the core.
