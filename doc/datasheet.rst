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

Every figure below names the run that made it and where it comes from:

- extracted: the whole circuit with the stage, plate drivers and clock
  generator extracted from their layout (capacitance only), and the
  divider, comparator, output capacitor and controller (mapped to kit
  cells) as schematics;
- schematic: a block bench on the block's schematic;
- model: the real-number model, fitted at the corner (``doc/model.rst``).

Unless a row says otherwise, the run is ``signoff run signoff/ccp.toml``
at commit b25eaf3 on an 8-core machine, with the corners of the table in
section 3.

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
    VDD ─► ccp_stage ─ VMID ─► ccp_stage ─► VOUT ── ccp_cout 62.5 pF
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
EN           input      enable, high is on, asynchronous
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
     - 3.988
     - 4.002
     - 4.024
     - 3.88 to 4.12
     - extracted
   * - Regulated output, mismatch (V)
     - 10 samples a corner
     - 3.976
     -
     - 4.048
     - 3.88 to 4.12
     - extracted
   * - Output ripple, peak to peak (V)
     - 20 uA, 50 pF
     - 0.083
     - 0.095
     - 0.143
     - 0.200 max
     - extracted
   * - Start-up time to 90 % (us)
     - 20 uA, from EN
     - 2.50
     - 4.41
     - 10.44
     - 10 max
     - extracted
   * - EN to READY (us)
     - 20 uA
     - 2.95
     - 5.15
     - not reached
     -
     - extracted
   * - Open-loop output (V)
     - 20 uA, no divider
     - 4.583
     - 5.143
     - 5.698
     -
     - extracted
   * - Efficiency (%)
     - 20 uA
     - 39.3
     - 46.6
     - 51.7
     - 45 min at tt (goal)
     - extracted
   * - Supply current in regulation (uA)
     - 20 uA
     - 94.4
     - 94.4
     - 101.8
     -
     - extracted
   * - Peak supply current (mA)
     - 20 uA
     - 4.66
     - 7.91
     - 9.59
     -
     - extracted
   * - No-load supply current (uA)
     - no load
     - 28.5
     - 32.3
     - 39.5
     - 80 max
     - extracted
   * - Reverse over forward charge (%)
     - open loop, 20 uA
     - 5.84
     - 6.27
     - 8.29
     - 10 max
     - extracted
   * - Junction forward bias (V)
     - regulation, start-up, open loop
     -
     - 0.197
     - 0.221
     - 0.4 max
     - extracted
   * - Largest MOS terminal voltage (V)
     - open loop, 20 uA
     - 1.690
     - 1.894
     - 2.083
     - 5.5 max
     - extracted
   * - Re-enable to first pumped cycle (ns)
     - after 3 us with EN low
     -
     - 110.8
     -
     - 150 max
     - extracted
   * - Comparator decision (ns)
     - TAP 2 mV from VREF
     - 0.44
     - 0.64
     - 2.26
     - 10 max
     - schematic
   * - Tap time constant (ns)
     - worst code
     - 2.46
     - 2.89
     - 4.00
     - 30 max
     - schematic

The open-loop output is the pump bench's, with the divider left off and
ammeters at every switch. The junction row is the largest forward bias of
any drain, source or well junction of both stages; its worst case is in
the open-loop bench at ff_hot. The start-up time and READY at ss_cold are
open rows of section 10.

5. Trim
=======

The table gives the mean output at each code with 20 uA. The transistor
column is the trim bench at tt (extracted). The model columns are the
model closed around the controller RTL with the parameters fitted at each
corner, at the corner's own supply (model bench of the run above).

====  ===========  ==========  ===============  ==============
Code  tt (transi-  tt (model)  ss_cold (model)  ff_hot (model)
      stors)
====  ===========  ==========  ===============  ==============
0     3.6924       3.7103      3.6827           3.7393
1     3.7872       3.8182      3.7898           3.8523
2     3.8869       3.9138      3.8928           3.9464
3     3.9960       4.0166      3.9927           4.0412
4     4.0972       4.1131      4.0977           4.1417
5     4.2031       4.2094      4.1952           4.2365
6     4.3080       4.3183      4.3013           4.3485
7     4.4045       4.4218      4.4021           4.4417
====  ===========  ==========  ===============  ==============

Steps between adjacent codes lie between 94.8 and 109.2 mV on the
transistors at tt (limits 70 and 130 mV), and between 93.2 and 113.0 mV in
the model at every corner. ``make model-trim`` runs every code at 1.62,
1.8 and 1.98 V at each corner, with each corner's parameters scaled to the
other supplies (``doc/model.rst``). Every code regulates at every corner
and supply. The least headroom is code 7 at ss_cold and 1.62 V, which pumps
67 % of its cycles (a pump that cannot hold the load pumps every cycle).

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
has decayed pumps on the first synchronised cycle: 110.8 ns from EN to the
first PUMP_EN at tt (extracted). The curve of figure 1 shows READY rising
at 5.15 us at tt, after the output has first crossed its threshold.

7. Supply current
=================

The table gives the supply current of the whole IP by corner (extracted).
The no-load figure is averaged over whole skip periods, about 5 us each;
the controller alone draws under 0.04 uA static and 0.9 to 2.0 uA clocked
with EN low (schematic).

==========  ============  ===========================  ==========
Corner      No load (uA)  20 uA load, regulating (uA)  Peak (mA)
==========  ============  ===========================  ==========
tt          32.3          94.4                         7.91
ss_cold     28.5          95.0                         4.66
ff_hot      39.5          101.8                        9.59
==========  ============  ===========================  ==========

8. Layout
=========

The stage, plate driver and clock generator are drawn by Magic Tcl scripts
from the kit's device generators (``layout/``), with zero DRC errors in the
KLayout deck and in Magic's full rules and an LVS match, each from
``signoff run`` on its own configuration. The stage is drawn once and
placed twice. The divider, comparator, output capacitor and top level are
not drawn yet. The controller is placed and routed by the OpenROAD flow
(``doc/flow.rst``) on a 50 x 50 um die, 502 um2 of cells, with no routing
violation and 9.43 ns of setup and 0.149 ns of hold slack over its slow and
fast corners.

===========  ==================  ==============
Cell         Size (um)           Area (um2)
===========  ==================  ==============
ccp_clkgen   9.00 x 28.25        254
ccp_clkbuf   9.00 x 16.30        147
ccp_stage    137.5 x 196.0       26,950
===========  ==================  ==============

.. image:: layout_ccp_stage.png
   :width: 45 %

.. image:: layout_ccp_clkbuf.png
   :width: 20 %

.. image:: layout_ccp_clkgen.png
   :width: 20 %

9. Curves
=========

The curves come from ``make datasheet`` at commit b25eaf3, which runs the
startup, regulate and trim benches at tt (extracted), the regulate bench at
10 and 40 uA, and the model's load record, and draws them with
``scripts/datasheet_plots.tcl``.

Figure 1 shows a start-up at tt with 20 uA: VOUT, VMID and READY from EN.

.. image:: datasheet_startup.png

Figure 2 shows VOUT in regulation at tt with 20 uA.

.. image:: datasheet_ripple.png

Figure 3 shows VOUT as TRIM steps from code 0 to code 7 at tt, 1.6 us a
code.

.. image:: datasheet_trim.png

Figure 4 shows VOUT and efficiency against load at tt, from the model
(lines) with the transistor points (extracted) at 10, 20 and 40 uA.

.. image:: datasheet_load.png

10. Known limits
================

These rows of the specification are not met. They stand in
``signoff/pending`` with their figures.

- Start-up at ss_cold: 10.44 us, the whole run (limit 10 us), and the
  output has not reached regulation by the end of the run (pumped share
  99.999 % against 90 %), so READY does not rise. While a stage's output
  is low, its p-well rail at OUT - VDD gives the NMOS switches up to 2.7 V
  of source-body bias. Three attempts are recorded in the design failures.
- Fastest plate edge: 0.147 to 0.223 ns against a 0.5 ns minimum, out of
  reach. Slower plate edges let the cross-coupled pair conduct back from
  the output while both plates are mid-swing, and reverse charge rose to
  7.7 % at tt with 0.38 to 0.48 ns edges, against 10 % at ff_hot.
- Reverse charge stretch goal (5 %): 5.84 to 8.29 %.
- Efficiency at ff_hot is 39.3 %; the goal of 45 % is set at tt only.
