=====================================
ccp controller and logic bench
=====================================

The controller ``ccp_ctrl`` is written in SystemVerilog and mapped by Yosys
to 25 sky130_fd_sc_hd cells. It passes EN through a two-flop synchroniser,
holds the skip decision of each clock cycle in the PUMP_EN latch, decodes
TRIM into the one-hot tap select SEL, and raises READY once the output has
first reached regulation. The clock is 10 MHz.

1. Registers
============

The table lists every register of the controller.

=========  ==========================  ====================  ==================================
Register   Kind                        Cleared by            Function
=========  ==========================  ====================  ==================================
en_meta    flip-flop, rising CLK       EN low, at once       first synchroniser stage
en_sync    flip-flop, rising CLK       none                  synchronised enable
PUMP_EN    latch, open while CLK high  en_sync low           CMP of the cycle, held from the
                                                             falling edge
SEL[7:0]   flip-flops, rising CLK      none                  one-hot tap select, loaded from
                                                             TRIM every clock
READY      flip-flop, rising CLK       EN low, at once       set by the first skipped cycle
=========  ==========================  ====================  ==================================

SEL has no reset, so the tap stays connected while EN is low and the
comparator keeps following the decaying output. EN must therefore be held
low for two CLK cycles after VDD is valid, which loads SEL and clears
PUMP_EN and READY.

With PUMP_EN high the phases flip at the falling edge and back at the next
rising edge, so a pumped cycle delivers two packets. A fall of EN reaches
PUMP_EN only at the next rising edge, where both phases are at rest, and no
packet is cut short.

2. READY timing
===============

The table gives the edges of an enable from a disabled controller, counted
in rising CLK edges after EN rises.

=============================================  ================  ======================
Event                                          PUMP_EN           READY
=============================================  ================  ======================
EN rises between edges                         low               low
edge 1                                         low               low
edge 2, first synchronised cycle               follows CMP       low
edge that ends the first skipped cycle         follows CMP       asserted
EN falls                                       held to the next  cleared at once
                                               rising edge
=============================================  ================  ======================

At start-up the pump runs every cycle until TAP first reaches VREF, so the
first skipped cycle marks the first time the output is in regulation. A
change of TRIM is taken at the next rising edge and does not clear READY.

3. Logic bench
==============

The logic bench closes ``ccp_ctrl`` around the real-number pump model
``ccp_pump`` in Icarus Verilog at VDD 1.8 V and 20 uA, with the model's
typical parameters. It is the command bench ``logic`` of the sign-off
configuration (``scripts/logic.tcl``), which compiles and runs two
testbenches in its own folder and prints ``failures`` (row logic_bench) and
``unknowns`` (row logic_reset). A compile error, a stopped simulation, or a
figure that is missing, printed twice or not a whole number makes it exit
non-zero. ``make logic-bench`` runs the same command into ``build/logic``.

The closed-loop testbench (``tests/logic_tb.sv``) starts with EN low for two
clocks, enables at code 3, steps TRIM through every code, then disables for
30 cycles (3 us) and enables again. Each code settles for 100 cycles and its
mean output is taken over the next 100 cycles. The checks fall into the
groups of the table below.

============  ============================================================
Group         Checked
============  ============================================================
power-up      after two clocks with EN low, every output known, SEL
              one-hot and equal to TRIM, PUMP_EN and READY low
regulation    mean output within 0.12 V of its level (4.0 V at code 3,
              0.1 V a code), codes monotonic, steps of 0.07 to 0.13 V
skipping      skipped and pumped cycles at every code, PUMP_EN known and
              equal to CMP from the second edge after EN, low before it,
              and changed only while CLK is high
ready         at every rising edge, READY high exactly after a skipped
              cycle since EN rose, never before the output has reached the
              lower tolerance of its code, cleared at once by EN low
trim          SEL unchanged until the next rising edge after a TRIM
              change, and equal to TRIM at every rising edge
re-enable     SEL held and PUMP_EN low while disabled, the output decayed
              below the tolerance and CMP high, the first pumped cycle on
              the second edge after EN, READY again and the output back in
              regulation
============  ============================================================

The reset testbench (``tests/reset_tb.sv``) starts with every register and
CMP unknown, holds EN low for two clocks, and counts every unknown output
over eight more clocks with EN low and sixteen enabled. It runs on the RTL
and on the mapped netlist ``build/ccp_ctrl.v`` with the PDK's functional
cell models. It stops with an error if SEL is already known before the
first clock, because the test would then prove nothing.

The model makes CMP unknown while no tap is selected. The planted fault
``tap_cleared_while_disabled`` (SEL cleared while the synchronised EN is
low) therefore fails the SEL checks at every disabled edge, leaves CMP
unknown at the end of the disable, and delays the first pumped cycle to the
fourth edge after EN. Note that a model which read TAP as 0 V with no tap
selected would pump on time after the fault, so only the SEL checks would
catch it.

4. Results
==========

The table gives the logic bench of ``make logic-bench`` with the model's
defaults set to the tt fit of the sign-off run of commit e095a36 (the
gate-drive pairs and half-width switches). The command takes about 1.2 s
of wall time.

==============  ============  ============
Group           Passed        Failed
==============  ============  ============
power-up        7             0
regulation      24            0
skipping        5069          0
ready           2160          0
trim            2174          0
re-enable       65            0
==============  ============  ============

Every output of the reset testbench was known on the RTL and on the mapped
netlist (147 outputs checked on each, ``unknowns = 0``). The mean output of
each code is given in the table below.

====  ========  ==============
Code  Mean V    Cycles pumped
====  ========  ==============
0     3.7116    14 %
1     3.8167    15 %
2     3.9194    17 %
3     4.0195    18 %
4     4.1161    20 %
5     4.2165    21 %
6     4.3242    24 %
7     4.4233    26 %
====  ========  ==============

After 3 us with EN low the output had decayed from regulation to 3.46 V, the
first pumped cycle came on the second edge after EN, and the mean output
was back at 4.0202 V. With the fault planted (a separate run on the tree of
commit b5ffe11) the bench counted 78 failures; the sign-off at 688caa5
caught the same fault through this bench.
