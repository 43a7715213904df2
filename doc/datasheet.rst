=====================================================
ccp: 4.0 V regulated gate-drive charge pump, SKY130
=====================================================

ccp pumps a 1.62 to 1.98 V supply to a regulated 4.0 V that holds the gate
of an on-chip NMOS high-side load switch on, with 20 uA of load and 50 pF
of gate, from -40 to 125 C. Two cross-coupled doubler stages on 5 V
devices (g5v0d10v5) raise the supply to about three times VDD. A
res_high_po divider, a trim mux and a clocked comparator skip clock cycles
to hold the output at the selected code, and READY tells the load switch
that the output has reached regulation.

The main switches of each stage (3.15 um NMOS, 11.25 um PMOS) take their
gates from two small gate-drive pairs on the stage's own plates, not from
the loaded flying nodes. GA and GB swing from IN to IN + VDD and drive the
NMOS switches, and HA and HB swing from OUT - VDD to OUT and drive the
PMOS switches. The pairs carry only gate load, so they swing nearly a full
VDD from the first plate edge, even while the output of a stage is still
below its input. They take IN and OUT on pins of their own (ING, OUTG).
Each stage holds its n-well at IN + VDD and its isolated p-well at
OUT - VDD from two small replica doublers.

Every figure below names the run that made it and where it comes from:

- extracted: the whole circuit, or a block bench, with every analog block
  (stages, plate drivers, clock generator, divider with its tap selector,
  comparator and reservoir) extracted from its layout (capacitance only),
  and the controller mapped to kit cells and run from their SPICE
  netlists;
- schematic: a block bench on the block's schematic;
- model: the real-number model, fitted at the corner ("ccp pump model").

Unless a row says otherwise, the run is the sign-off run of commit 08a78c1
(``signoff run signoff/ccp.toml`` in CI on an 8-core machine), with the
corners of the table in section 3.

1. Block diagram
================

.. code-block:: text

    CLK ──┬──────────────────────────────┬──────────────────┐
    EN ──►│ ccp_ctrl (logic) ◄── CMP ────┤ ccp_comparator   │◄── VREF 1.2 V
    TRIM ►│ sync, PUMP_EN latch,         │ preamp, StrongARM│
          │ tap decode, READY ──► READY  │ SR latch         │◄── TAP
          │PUMP_EN        │SEL[7:0]      └──────────────────┘      ▲
          ▼               ▼                                        │
    ccp_clkgen          ccp_divider (res_high_po string, 8 TGs) ───┘
    (gating switch,       ▲
     NOR latch)           │ VOUT
      │P1   │P2           │
    ccp_clkbuf x 4 (one per flying capacitor)
      │     │             │
    VDD ─► ccp_stage ─ VMID ─► ccp_stage ─► VOUT ── ccp_cout 65 pF
           (well rails)         (well rails)

2. Pins
=======

The top cell is ``ccp_top`` (``netlist/ccp_top.spice``).

===========  =========  ==========================================================
Pin          Direction  Description
===========  =========  ==========================================================
VDD          supply     1.62 to 1.98 V
VSS          supply     ground and substrate
CLK          input      10 MHz clock, 50 % duty
EN           input      enable, high is on, synchronised: a rise takes effect at the
                        second rising CLK edge, a fall at the next one
TRIM0..2     input      output code, 3'b011 gives 4.0 V, taken at the next rising
                        CLK edge
VREF         input      1.2 V reference, gate load only
VOUT         output     regulated output, 3.7 to 4.4 V by code
READY        output     high once VOUT has first reached regulation after EN rose,
                        low while EN is low
===========  =========  ==========================================================

3. Operating conditions
=======================

The corners of the sign-off are given below. The MIM capacitors are at
their low corner at ss_cold, where they weaken the pump most, and at their
high corner at ff_hot; the resistors take the other corner.

=========  =======  ======  ===========  ==========  ===========
Corner     Devices  VDD     Temperature  Resistors   Capacitors
=========  =======  ======  ===========  ==========  ===========
tt         tt       1.80 V  27 C         typical     typical
ss_cold    ss       1.62 V  -40 C        high        low
ff_hot     ff       1.98 V  125 C        low         high
=========  =======  ======  ===========  ==========  ===========

The load is up to 20 uA and 50 pF. EN must be held low for two CLK cycles
after VDD is valid. This loads the tap select and clears PUMP_EN and
READY, which have no power-on reset. CLK must run whenever EN is high.
With EN low and CLK running, the replica doublers of the well rails keep
running, so the no-load figures of section 4 apply; stopping CLK stops
them.

4. Electrical characteristics
=============================

The table gives the least, typical (tt) and greatest value over the three
corners, with the limit of the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 18 9 9 9 12 13

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Regulated output (V)
     - 20 uA, 50 pF, code 3
     - 3.987
     - 4.000
     - 4.019
     - 3.88 to 4.12
     - extracted
   * - Regulated output, mismatch (V)
     - 10 samples a corner
     - 3.975
     -
     - 4.042
     - 3.88 to 4.12
     - extracted
   * - Output ripple, peak to peak (V)
     - 20 uA, 50 pF
     - 0.081
     - 0.092
     - 0.147
     - 0.200 max
     - extracted
   * - Start-up time to 90 % (us)
     - 20 uA, from EN
     - 1.55
     - 1.95
     - 2.83
     - 10 max
     - extracted
   * - EN to READY (us)
     - 20 uA
     - 2.05
     - 2.55
     - 3.85
     -
     - extracted
   * - VMID below VDD (us)
     - from EN
     - 0.64
     - 0.76
     - 0.94
     - 1 max
     - extracted
   * - Open-loop output (V)
     - 20 uA, no divider
     - 4.587
     - 5.155
     - 5.702
     -
     - extracted
   * - Efficiency (%)
     - 20 uA
     - 40.4
     - 46.6
     - 51.0
     - 45 min at tt (goal)
     - extracted
   * - Supply current in regulation (uA)
     - 20 uA
     - 90.3
     - 92.6
     - 109.1
     -
     - extracted
   * - Peak supply current (mA)
     - 20 uA
     - 4.68
     - 7.87
     - 9.77
     -
     - extracted
   * - No-load supply current (uA)
     - no load
     - 27.4
     - 30.6
     - 47.3
     - 80 max
     - extracted
   * - Reverse over forward charge (%)
     - open loop, 20 uA
     - 3.45
     - 3.48
     - 4.48
     - 10 max (5 goal)
     - extracted
   * - Junction forward bias (V)
     - regulation, start-up, open loop
     - 0.211
     - 0.228
     - 0.256
     - 0.4 max
     - extracted
   * - Gate-oxide voltage (V)
     - open loop, 20 uA
     - 3.124
     - 3.510
     - 3.886
     - 5.5 max
     - extracted
   * - Gate-oxide voltage (V)
     - from EN to regulation
     - 3.693
     - 4.210
     - 4.486
     - 5.5 max
     - extracted
   * - Junction voltage (V)
     - open loop, 20 uA
     - 4.590
     - 5.158
     - 5.707
     - 10.5 max
     - extracted
   * - Gate-drive pair swing (% of plate swing)
     - from the first plate edge
     - 94.31
     - 94.31
     - 95.13
     - 90 min
     - extracted
   * - Gate drive of the main switches (% of VDD)
     - open loop, 20 uA
     - 94.23
     - 94.67
     - 94.97
     - 90 min
     - extracted
   * - Re-enable to first pumped cycle (ns)
     - after 3 us with EN low, EN rising 10 ns before a rising CLK edge
     -
     - 110.9
     -
     - 150 max
     - extracted
   * - Comparator decision (ns)
     - TAP 2 mV from VREF
     - 1.07
     - 1.58
     - 5.59
     - 10 max
     - extracted
   * - Tap time constant (ns)
     - worst code
     - 3.28
     - 3.83
     - 5.34
     - 30 max
     - extracted

EN takes effect at the second rising CLK edge, so an EN rise just after an
edge adds one CLK period (100 ns), and the 150 ns row is then missed.

The open-loop output is the pump bench's, with the divider left off and
ammeters at every switch. The junction forward bias row is the largest
forward bias of any drain, source or well junction of both stages, over
the regulate, startup and pump benches. Its worst case is in the
open-loop bench at ff_hot.

The gate-oxide rows give the largest voltage from the gate of any 5 V MOS
of a stage to its drain, source or body. The junction voltage row gives the
largest voltage from drain or source to body, from drain to source or from
the deep n-well to the substrate. The swing of the gate-drive pairs is read
at every plate edge of the startup bench, from the first, over the plate's
own swing. The gate drive is the high node of GA and GB over IN for the
NMOS switches, and OUT over the low node of HA and HB for the PMOS
switches, in the settled part of each half period of the pump bench. VMID
dips after enable while stage 2 draws on it, to 0.47 V at ss_cold and
0.92 V at tt, and is back above VDD within 0.91 us at every corner.

5. Trim
=======

The table gives the mean output at each code with 20 uA. The transistor
column is the trim bench at tt (extracted). The model columns are the
model closed around the controller RTL with the parameters fitted at each
corner, at the corner's own supply (model bench of the same run).

====  ===========  ==========  ===============  ==============
Code  tt (transi-  tt (model)  ss_cold (model)  ff_hot (model)
      stors)
====  ===========  ==========  ===============  ==============
0     3.6896       3.7086      3.6848           3.7249
1     3.7994       3.8127      3.7888           3.8306
2     3.8929       3.9140      3.8918           3.9292
3     3.9981       4.0136      4.0021           4.0333
4     4.0992       4.1089      4.0955           4.1302
5     4.1991       4.2107      4.1965           4.2313
6     4.3021       4.3178      4.3024           4.3401
7     4.4100       4.4128      4.4009           4.4367
====  ===========  ==========  ===============  ==============

The trim bench starts just above code 7 and steps the codes downwards,
code 7 for 2.6 us and every later code for 2.2 us, so the output decays
onto each new threshold and no code is read from the overshoot of a
climb. Each code is averaged from its first burst start to its last, over
whole skip periods. Steps between adjacent codes lie between 93.5 and
109.8 mV on the transistors at tt (limits 70 and 130 mV), and between
93.5 and 110.3 mV in the model at every corner.

``make model-trim`` runs every code at 1.62, 1.8 and 1.98 V at each
corner, with each corner's parameters scaled to the other supplies ("ccp
pump model", section 5.2). Every code regulates at every corner and
supply. The least headroom is code 7 at ss_cold and 1.62 V, which pumps
65 % of its cycles (a pump that cannot hold the load pumps every cycle).

6. Timing
=========

The table gives the timing of the control pins, counted in rising CLK
edges. Delays are from the controller's transistor deck (schematic, mapped
cells) at tt, ss_cold and ff_hot.

==================================  ==============================================
Event                               Response
==================================  ==============================================
EN rises                            PUMP_EN follows CMP from the second rising
                                    edge; the first packet comes at the falling
                                    edge after it (0.52 to 1.38 ns after the
                                    edge for PUMP_EN)
EN falls                            PUMP_EN clears at the next rising edge (0.22
                                    to 0.58 ns after it), so no packet is cut
                                    short; READY clears at once
TRIM changes                        the new tap is selected at the next rising
                                    edge; READY stays high
VOUT first reaches regulation       READY rises at the edge that ends the first
                                    skipped cycle (0.20 to 0.49 ns after it)
==================================  ==============================================

The tap stays selected while EN is low, so a re-enable after the output
has decayed pumps on the first synchronised cycle, 110.9 ns from EN to the
first PUMP_EN at tt (extracted) with EN rising 10 ns before a rising CLK
edge, and one CLK period more with EN rising just after one. In the startup
bench READY rises 2.55 us after EN at tt, after the output has first crossed
its threshold, and 2.05 to 3.85 us over the corners.

7. Supply current
=================

The table gives the supply current of the whole IP by corner (extracted).
The no-load figure is averaged from the start of one burst to the start
of a later one, over whole skip periods (4.3 us at tt and 7.2 us at
ss_cold). At ff_hot the idle bench saw no second burst start, and its mean
is taken over the fixed 6.5 us window. The controller alone draws under 0.04 uA static
and 0.9 to 2.0 uA clocked with EN low (schematic).

==========  ============  ===========================  ==========
Corner      No load (uA)  20 uA load, regulating (uA)  Peak (mA)
==========  ============  ===========================  ==========
tt          30.6          92.6                         7.87
ss_cold     27.4          90.3                         4.68
ff_hot      47.3          109.1                        9.77
==========  ============  ===========================  ==========

8. Layout
=========

Every analog block is drawn by a Magic Tcl script from the kit's device
generators (``layout/``), with zero DRC errors in the KLayout deck and in
Magic's full rules and an LVS match, each from ``signoff run`` on its own
configuration. The stage is drawn once and placed twice (three times in
ccp3), with its gate-drive pairs beside the switches. The divider string is
one row of 1 um wide res_high_po units with a dummy at each end and the tap
selector under its taps. The comparator's input pair is a common-centroid
row (D A B B A D), and its StrongARM latch is mirrored about its axis. The
reservoirs are arrays of the flying capacitors' 28.4 um MIM unit, and
ccp3's stacks a cap_mim_m3_2 unit over each cap_mim_m3_1 unit with the
shared plate brought out as MID. The top level is not drawn yet. The
controller is placed and routed by the OpenROAD flow ("ccp_ctrl logic
flow") on a 50 x 50 um die, 543 um2 of cells, with no routing violation
and 9.43 ns of setup and 0.149 ns of hold slack over its slow and fast
corners (flow of the sign-off run of commit 08a78c1).

The table gives the size of each drawn cell.

==============  ==================  ==============
Cell            Size (um)           Area (um2)
==============  ==================  ==============
ccp_clkgen      9.00 x 28.25        254
ccp_clkbuf      9.00 x 16.30        147
ccp_stage       149.5 x 215.4       32,201
ccp_tapsel      88.0 x 15.0         1,320
ccp_divider     222.0 x 66.4        14,743
ccp3_divider    260.5 x 69.9        18,210
ccp_comparator  82.7 x 33.45        2,766
ccp_cout        158.3 x 264.4       41,844
ccp3_cout       236.0 x 365.8       86,329
==============  ==================  ==============

The blocks of ccp add up to 0.125 mm2 (two stages, four plate drivers,
the clock generator, divider, comparator and reservoir), and those of ccp3
to 0.205 mm2, before the controller and the routes between blocks.

.. image:: layout_ccp_stage.png
   :width: 45 %

.. image:: layout_ccp_cout.png
   :width: 30 %

.. image:: layout_ccp_divider.png
   :width: 60 %

.. image:: layout_ccp_comparator.png
   :width: 50 %

.. image:: layout_ccp_clkbuf.png
   :width: 20 %

.. image:: layout_ccp_clkgen.png
   :width: 20 %

9. Curves
=========

The curves come from ``make datasheet`` at commit e095a36, which runs the
startup, regulate and trim benches at tt (extracted), the regulate bench at
10 and 40 uA, and the model's load record, and draws them with
``scripts/datasheet_plots.tcl``.

Figure 1 shows a start-up at tt with 20 uA: VOUT, VMID and READY from EN.

.. image:: datasheet_startup.png

Figure 2 shows VOUT in regulation at tt with 20 uA.

.. image:: datasheet_ripple.png

Figure 3 shows VOUT as TRIM steps down from code 7 to code 0 at tt with
20 uA, code 7 for 2.6 us and every later code for 2.2 us.

.. image:: datasheet_trim.png

Figure 4 shows VOUT and efficiency against load at tt, from the model
(lines) with the transistor points (extracted) at 10, 20 and 40 uA. At
10 uA the regulate bench sees a single burst in its run, so it falls back
to a fixed 1.79 us window that cuts the skip period, and its efficiency
point (24.2 %) reads low against the model's 35.3 %.

.. image:: datasheet_load.png

10. Known limits
================

The fastest plate edge is the one row of the specification that is not
met. It stands in ``signoff/pending`` with its figures. The edges on the
stage's own plates run from 0.150 ns at ff_hot to 0.229 ns at ss_cold
against a 0.5 ns minimum (sign-off run of 08a78c1), which is out of
reach. The worst switch for reverse charge is the stage-2 output PMOS. Its
own plate falls while its gate, riding the rising plate of the other branch, still holds it on, so it
drains VOUT into the flying capacitor for as long as the plates are
mid-swing, and slower edges cost reverse charge. On the earlier stage,
whose switches took their gates from the flying nodes, a 9 um output PMOS
in the plate driver gave 0.38 to 0.48 ns edges and 7.7 % reverse charge at
tt. The half-width switches now hold 4.48 % at ff_hot against the 5 % goal.

Efficiency at ff_hot is 40.4 %. The goal of 45 % is set at tt only.

The drawn blocks of ccp add up to 0.125 mm2, against the 0.1 mm2 of the
design plan. The two stages take 0.064 mm2 and the reservoir 0.042 mm2.

11. Three-stage mode, ccp3
==========================

ccp3 regulates 5.0 V for more gate overdrive, from the same supply, clock,
reference, load and temperature range, with the pins of section 2. The top
cell is ``ccp3_top`` (``netlist/ccp3_top.spice``). It chains three
ccp_stage cells (VDD to V1, V1 to V2, V2 to VOUT), each with its own two
plate drivers from the one clock generator, and reuses the comparator, the
tap selector and the controller. Its own string, ccp3_divider (1306 fine
units, 1.55 Mohm, 3.2 uA at 5.0 V), places the eight taps for 4.76 to
5.32 V with code 3 at 5.0 V. The span stops at 5.32 V because the load
switch's 5 V gate oxide is rated 5.5 V and sees the whole of VOUT at
turn-on.

The output reservoir, ccp3_cout, is two 125 pF capacitors in series from
VOUT to VSS, cap_mim_m3_1 under cap_mim_m3_2 in one footprint (62.5 pF).
The string holds their shared plate at half of VOUT (node HALF) for DC, so
each sees at most 2.8 V, within the 5.0 V to which the kit's MIM model is
valid. In regulation V2 settles near (VDD + 2 VOUT)/3, and no flying
capacitor sees more than V2.

The table below is from the sign-off run of commit 08a78c1
(``signoff run signoff/ccp3.toml`` in CI on an 8-core machine), with every
analog block extracted and the controller mapped to kit cells. Empty cells
are corners at which CI does not run the bench. Efficiency is a goal at tt
only, and is 35.5 % at ff_hot. The pump and model benches run
open loop at a load per corner (iload_open: 112, 65 and 165 uA at tt,
ss_cold and ff_hot) that holds VOUT near 5.3 V, because at 20 uA the
output would near 7.5 V at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 26 18 11 11 11 15 8

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Unit
   * - Mean output, code 3
     - 20 uA, 50 pF
     - 4.9880
     - 4.9761
     - 5.0102
     - 4.85 to 5.15
     - V
   * - Mean output, 3 mismatch samples
     - code 3
     -
     - 4.9651 to 4.9764
     - 4.9900 to 5.0082
     - 4.85 to 5.15
     - V
   * - Ripple, peak to peak
     - 20 uA
     - 107
     - 96
     - 135
     - at most 200
     - mV
   * - Highest output, code 7
     - 20 uA
     -
     -
     - 5.4091
     - at most 5.45
     - V
   * - V2 in regulation
     - code 3
     - 3.928
     - 3.857
     - 3.953
     -
     - V
   * - Start-up, EN to 90 %
     - 20 uA, from disabled
     - 2.78
     - 3.86
     - 2.28
     - at most 10
     - us
   * - EN to READY
     - 20 uA
     - 3.45
     - 4.95
     - 2.85
     -
     - us
   * - Efficiency
     - 20 uA, code 3
     - 44.8
     - 48.9
     - 35.5
     - at least 40 at tt (goal)
     - %
   * - No-load supply current
     - code 3
     - 37.0
     -
     -
     - at most 80 at tt
     - uA
   * - Share of cycles pumped
     - 20 uA
     - 18.1
     - 23.5
     - 13.6
     - at most 90
     - %
   * - Largest MIM voltage
     - in regulation
     - 3.955
     - 3.876
     - 4.040
     - at most 5.0
     - V
   * - Junction forward bias
     - regulation
     - 0.211
     - 0.136
     - 0.229
     - at most 0.4
     - V
   * - Junction forward bias
     - start-up
     - 0.216
     - 0.183
     - 0.224
     - at most 0.4
     - V
   * - Gate-oxide voltage
     - start-up
     - 4.13
     - 3.91
     - 4.46
     - at most 5.5
     - V
   * - Gate-drive pair swing
     - from the first edge
     - 94.4
     - 94.2
     - 95.1
     - at least 90
     - %
   * - V1 below VDD after EN
     - start-up
     - 0.99
     - 1.03
     - 0.87
     - at most 1.5
     - us
   * - Open-loop output
     - iload_open
     -
     -
     - 5.312
     - 5.1 to 5.45
     - V
   * - Reverse charge, worst switch
     - open loop, iload_open
     -
     -
     - 0.24
     - at most 10 (goal 5)
     - %
   * - Gate-oxide voltage, junction voltage
     - open loop, iload_open
     -
     -
     - 4.36, 6.04
     - at most 5.5, 10.5
     - V
   * - Plate crossing spread
     - open loop
     -
     -
     - 0.05
     - at most 0.2
     - ns
   * - Model against transistors
     - open loop, iload_open
     - 0.40
     - 0.12
     - 0.67
     - at most 3
     - %

The trim bench at tt gave the codes below (20 uA, sign-off run of
08a78c1), and ``make model-records-ccp3`` gives the table over corners and
supply in "ccp pump model", section 7: every code regulates at every corner and supply, and
the output rises some 40 mV from a 1.62 to a 1.98 V supply.

=====  =============  ============
Code   Threshold (V)  Mean VOUT (V)
=====  =============  ============
0      4.706          4.7416
1      4.793          4.8237
2      4.882          4.9131
3      4.959          4.9897
4      5.055          5.0821
5      5.138          5.1580
6      5.224          5.2458
7      5.313          5.3332
=====  =============  ============

Steps run from 75.9 to 92.4 mV against 80 +- 24 mV, and code 0 and code 7
meet their 4.76 V and 5.32 V bounds by 18.4 and 13.2 mV.

Figure 5 shows a start-up of ccp3 at tt with 20 uA: VOUT, V1, V2 and READY
from EN, from ``make datasheet-ccp3`` at commit 01eb2b8 (9 us run,
extracted core).

.. image:: datasheet_ccp3_startup.png

Figure 6 shows VOUT and efficiency of ccp3 against load at tt, from the
model (lines) with the transistor points (extracted) at 10, 20 and 40 uA,
from the same command.

.. image:: datasheet_ccp3_load.png
