=====================================
ccp switch sizing
=====================================

1. Method
=========

Each stage switch is sized by the time-response method of the switch-sizing
paper (Marek, Hospodka and Subrt, "Guidelines on the Switch Transistors
Sizing Using the Symbolic Description for the Cross-Coupled Charge Pump",
Radioengineering, 2017, section 4, equation (31)):

    W = 2 k C (VSP - V2) / (T ISR)

C is the 9.75 pF flying capacitor and T the 100 ns clock period. In the
paper, VSP is the switching point of the stage's cross-coupled inverter and
ISR the reverse drain current per um at VGS = VDD. The main switches of
ccp_stage no longer take their gates from the opposite flying node but from
the gate-drive pairs on the stage's own plates (GA and GB for the NMOS, HA
and HB for the PMOS), so no inverter sets VSP. The terms are read instead as
follows:

- VSP - V2 of the NMOS is the gate voltage above IN at which the switch stops
  conducting forward, and V1 - VSP of the PMOS the gate voltage below OUT at
  which it stops. A switch counts as off once its current, with 50 mV of
  forward drain bias, has fallen to 1 % of its current at the full pair
  swing.
- ISR is the drain current per um with the gate at the swing that the pairs
  really give, VDS = VDD/2 against the conducting direction, and the body at
  the source-body bias that the well rails leave.

k is fitted from the stage time-response part of ``bench/sizing.sp``. One
stage is clocked at 10 MHz with 0.2 ns plate edges into an output rail 0.3 V
under 2 VDD, at seven switch widths from 0.35 to 2.8 times the first-cut
width (6.3 um NMOS, 22.5 um PMOS), with the PMOS to NMOS ratio kept. The
gates are driven as in ccp_stage, by its pairs (0.5 pF on GA and GB,
0.77 pF on HA and HB), which are not scaled, so a wider switch sees a
smaller swing. The wells sit on ideal rails at OUT - VDD and IN + VDD. The width that
delivers the most current fixes k through equation (31) for the NMOS, and
the same k then gives the PMOS width.

The swing and the well bias come from the same deck: ccp_stage, with its
pairs and replica rails, driven as stage 1 of the pump by two plate drivers
(open loop at 20 uA into 50 pF, as in the stage bench), and are read at the
end of a 2 us run.

2. Sizing run
=============

The table gives the run of ``make sizing`` (``signoff sim bench/sizing.toml
sizing --corner tt``) on the schematic of ccp_stage and ccp_clkbuf at tt
(1.8 V, 27 C). The swing and well bias are read on ccp_stage with its
switches at the chosen width (section 4).

==================================  ===========================
Quantity                            Value
==================================  ===========================
Swing of GA and GB                  1.769 V (0.983 VDD)
Swing of HA and HB                  1.761 V (0.978 VDD)
Source-body bias, NMOS and PMOS     0.086 V, 0.076 V
VSP - V2, NMOS                      0.724 V
V1 - VSP, PMOS                      0.757 V
ISR, NMOS                           85.2 A/m
ISR, PMOS                           26.8 A/m
Width of most current               6.3 um NMOS, 22.5 um PMOS
Current there                       57.1 uA
k (fitted)                          3.80
W from (31), NMOS                   6.3 um
W from (31), PMOS                   21.0 um
==================================  ===========================

The delivered current is flat near the optimum, as the table below shows,
so the fit is coarse by the step of the sweep.

==============  ======  ======  ======  ======  ======  ======  ======
Width (times)   0.35    0.5     0.7     1       1.4     2       2.8
==============  ======  ======  ======  ======  ======  ======  ======
Current (uA)    50.2    55.1    56.9    57.1    56.6    55.9    55.0
==============  ======  ======  ======  ======  ======  ======  ======

Against the fit with gates on the opposite flying node (VSP - V2 = 0.83 V,
ISR = 91.6 A/m and 29.7 A/m, k = 3.55, PMOS 22.6 um), the pairs lower both
terms of (31) together. They swing 3 to 4 % short of VDD and the rails leave
the sources 0.07 to 0.08 V off the body, so ISR falls by 9 to 14 %, and the
turn-off point moves to the switch's own threshold. Both stages use the same
widths, because each stage's switches see the same gate swing and body bias.

The fit rests on the time-response optimum of one stage into an ideal rail,
which weighs the forward and reverse conduction of equation (31) but not the
reverse charge that the plate crossing adds in the pump. Section 4 therefore
chooses the width on the pump bench.

3. Width sweep
==============

``make widths`` runs the pump bench (both stages with the clock path, open
loop at 20 uA) with the four main switches of both stages scaled by 0.5,
0.71, 1, 1.41 and 2 (``bench/widths.toml``). The scaling multiplies width and
junction areas and adds twice the width change to each perimeter. It finds
the switches by name on a schematic and, on an extracted stage, as the MOS
devices between a flying node and a stage port. The gate-drive pairs, the
replicas and the clamp are left as drawn. Each corner runs its widths one
after the other, and the corners run side by side.

The tables give the run of ``make widths`` at ss_cold, tt and ff_hot with
ccp_stage, ccp_clkbuf and ccp_clkgen extracted (capacitance only), the stage
drawn with its gate-drive pairs and the first-cut switches (6.3 um and
22.5 um, with the H caps at 0.77 pF), and the output capacitor as schematic.
The factors are relative to the first cut. Run today, ``make widths`` scales
the chosen width instead. The
first gives the open-loop output (vout_open) at each scale factor, with its
distance under the largest output of the sweep at the same corner.

=======  ======  ======  ===============  ===============  ===============
Factor   NMOS    PMOS    ss_cold          tt               ff_hot
         (um)    (um)    V (below max)    V (below max)    V (below max)
=======  ======  ======  ===============  ===============  ===============
0.5      3.15    11.25   4.5859 (0.28 %)  5.1541 (0.14 %)  5.7015 (0.18 %)
0.71     4.47    15.98   4.5975 (0.03 %)  5.1613 (max)     5.7119 (max)
1        6.3     22.5    4.5989 (max)     5.1596 (0.03 %)  5.7107 (0.02 %)
1.41     8.88    31.73   4.5954 (0.08 %)  5.1532 (0.16 %)  5.7027 (0.16 %)
2        12.6    45.0    4.5889 (0.22 %)  5.1427 (0.36 %)  5.6890 (0.40 %)
=======  ======  ======  ===============  ===============  ===============

The reverse over forward charge of the worst switch is given in the next
table, in percent.

=======  ========  ========  ========
Factor   ss_cold   tt        ff_hot
=======  ========  ========  ========
0.5      3.37      3.47      4.41
0.71     4.49      4.61      6.01
1        5.73      6.07      7.95
1.41     7.39      7.96      10.39
2        9.36      10.24     13.25
=======  ========  ========  ========

The open-loop output is flat within 0.4 % over the whole sweep at every
corner, with its maximum at 0.71 or 1 times the present width. The reverse
charge grows with width, by about 1.3 times a step of the square root of
two, and is largest at ff_hot.

4. Choice of width
==================

The width is chosen where the reverse charge at ff_hot meets the 5 % of the
stretch row with margin while the open-loop output stays within 0.5 % of
the sweep's maximum at every corner. Half the first-cut width, 3.15 um for
the NMOS and 11.25 um for the PMOS, is the only point of the sweep that
meets both. Its reverse charge at ff_hot is 4.41 %, 0.6 point under the
row, and its output is at most 0.28 % under the maximum (at ss_cold). At
0.71 times the reverse charge at ff_hot is already 6.0 %, and by
interpolation 5 % is reached near 0.6 times, so the margin does not allow a
point between the two.

Equation (31) puts the width at the optimum of delivered charge, which is
flat, so halving the switches costs little output. The reverse charge that
decides the choice comes from the plate crossing (section 5), which the fit
of section 2 does not model. ccp_stage takes half the first-cut width in
both stages, and the drawn stage was redrawn with it. In the sign-off run
of e095a36 with this width, the worst reverse charge is 4.48 % at
ff_hot (4.01 to 4.66 % over three mismatch samples there), the widening row
reads -0.28 % (doubled switches raise the output), and start-up to
90 % takes 2.72 us at ss_cold.

5. Reverse charge at ff_hot
===========================

The reverse charge that the pump bench reports is read at the stage ports:
each ammeter carries the switch channel and also the displacement current
of the gate overlap and drain junction that the flying node drives at every
plate edge. The port figure is kept for the rows, because it is the
pessimistic one. At commit 45f1210 on the schematic at ff_hot the worst
switch read 8.2 % at its port and 6.6 % in its channel (the device current,
signed by its drain-source voltage).

On the schematic at ff_hot, the worst reverse charge of the pump bench rose
from 3.1 % at commit 2af5fb8 to 8.3 % at commit 45f1210. The table gives the
pump bench at commits between them, each run by ``signoff sim
signoff/ccp.toml pump --corner ff_hot --schematic`` in a checkout of that
commit.

=========  ==========================================================  =========
Commit     Change to the pump bench's circuit                          Worst %
=========  ==========================================================  =========
2af5fb8    (start)                                                     3.11
6086118    clock generator drawn, its P1 and P2 wire loads dropped     4.26
76b95d4    one stage cell, plate drivers an eighth of their size,      8.00
           supply and ground through bond wires
5f9e5c8    wells held by replica rails, driver wire loads dropped      7.17
b20ee31    HVT output PMOS in the plate driver, replica pins           6.84
6cd90db    stage drawn (9f354da), its stand-in plate loads dropped,    8.17
           with b20ee31 merged
3086926    p-well rail back to OUT - VDD                               8.28
45f1210    (end)                                                       8.28
=========  ==========================================================  =========

To separate the parts of each step, the deck of a run was rerun with one
element changed and its waveforms written out. The next table gives these
runs. The lead is the time by which the falling plate of stage 2 crosses
mid-rail ahead of the rising one at a phase change, and the edges are the
10-90 % rise and fall of a stage-1 plate.

==========  =========================================  =======  =======  =====  =========
Circuit     Change                                     Port %   Chan. %  Lead   Edges
                                                                         (ps)   (ps)
==========  =========================================  =======  =======  =====  =========
6086118     none                                       4.26     2.77     13     51, 47
6086118     plate drivers of 76b95d4                   6.75     5.92     11     151, 224
6086118     bond wires of 76b95d4                      13.65    11.72    33     67, 98
45f1210     none                                       8.21     6.61     33     35, 82
45f1210     P1 and P2 wire loads of 2af5fb8 restored   5.70     4.11     17     50, 77
45f1210     plate driver output PMOS not HVT           7.34     5.72     28     38, 84
45f1210     stage stand-in plate loads restored        7.38     6.47     22     114, 186
45f1210     supply without bond wires                  7.73     6.01     32     48, 72
45f1210     wells from bulk switches, not rails        8.85     7.21     33     37, 98
45f1210     plate drivers of 2af5fb8                   11.97    9.51     26     48, 64
==========  =========================================  =======  =======  =====  =========

From 6086118 on, the worst switch is an output PMOS of stage 2 (MPA or MPB,
ammeter VO2A or VO2B), and its reverse charge flows within about 100 ps of a
phase change, most of it at the edge where its own plate falls. The plate
drops its flying node below VOUT while the gate node, which rides the rising
plate of the other branch, is still a full VDD below VOUT. The PMOS is then
fully on and drains VOUT back into the flying capacitor, with a channel
current of up to 0.73 mA at 45f1210. The charge grows with the time that the
falling plate spends ahead of the rising one, that is, with the lead and with
the length of the edges.

The rise has two causes. The larger is the shrinking of the plate drivers in
76b95d4, which slowed the plate edges from about 50 ps to 150 to 220 ps and
alone raises the figure from 4.3 % to 6.8 %. The bond wires added in the same
commit cost about half a point with the small drivers (7.7 % without them at
45f1210), but 13.7 % with the old ones, whose current steps bounce the IP's
ground. The smaller cause is the clock generator losing its P1 and
P2 wire loads from the schematic in 6086118, which shortened the NOR dead
time, so the driver skew that was set against it now advances the falling
plate too far. The crossing turned from a 5 ps overlap into a 13 ps gap, and
restoring the loads at 45f1210 alone brings the figure down to 5.7 %. Later,
dropping the stage's stand-in plate loads from the schematic sped the edges
back up but widened the gap to 33 ps, and the HVT output PMOS delays the
rising plate, which adds about 0.9 point. The well rails and the replica
pins lowered the figure (bulk-switch wells at 45f1210 give 8.9 %).
Larger plate drivers are no remedy with the bond wires in the bench. The
lever is the crossing itself, centred again by the skew of the plate drivers
or by the timing of the gate-drive pairs.
