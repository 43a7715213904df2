=====================================
ccp pump model
=====================================

``model/ccp_pump.sv`` is a real-number SystemVerilog model of the analog
part of the pump: both stages with their plate drivers and clock
generator, the output reservoir, the divider and the comparator. It runs
in Icarus Verilog (``iverilog -g2012``) and closes the loop through the
controller RTL. Its parameters are fitted at each corner from block
benches on the extracted stage, plate driver and clock generator, and the
row model_match holds its open-loop output to the transistors.

1. Design
=========

The model moves VOUT one charge packet at a time. With PUMP_EN high at a
falling CLK edge the phases flip, and they flip back at the next rising
edge, so a pumped cycle gives two packets, as in the clock generator.
Each stage delivers a packet

    q = C (VIN + A VDD - VOUT) - QREV

and draws QIN more than that from its input. VMID holds no charge of its
own, so the packet of stage 1 equals the input packet of stage 2, which
fixes VMID at each packet. The packet of stage 2 then charges CTOTAL. The
supply gives the input packet of stage 1, each stage's packet again
through its plate drivers plus QBP, and QCLK to the clock generator. IIDLE
flows whether or not the pump runs.

Between events VOUT discharges exactly through the divider string (RDIV)
and the load current into CTOTAL, and never below ground. At each rising
CLK edge, before that edge's packet, CMP goes high if RATIO x VOUT is
below VREF + VOFFSET for the selected code. With no tap or several taps
selected, CMP is unknown. IDD is the supply charge of the last clock
period over its length, plus the idle current.

The model starts with VOUT = VMID = 0 and CMP low. VOUT moves only at
clock edges and load changes, unless ``+tick_ns=N`` adds an update every
N ns (the benches of this document use 1 ns, so that their means see the
decay between packets).

2. Ports
========

The model has this interface.

============  =========  ======================================================
Port          Direction  Description
============  =========  ======================================================
clk           input      CLK
pump_en       input      PUMP_EN from ccp_ctrl
sel[7:0]      input      one-hot tap select from ccp_ctrl
vdd           input      supply (V, real)
iload         input      load current out of VOUT (A, real)
cmp           output     high while TAP is below VREF at the rising edge
vout          output     VOUT (V, real)
vmid          output     VMID during the last packet (V, real)
idd           output     supply current over the last clock period (A, real)
============  =========  ======================================================

3. Parameters
=============

Each parameter has a default equal to its tt fit and is replaced at run
time by the plusarg of its name in lower case (``+c1=10.3e-12``). The model
bench writes the plusargs of each corner into ``build/model/CORNER.args``.
The table gives the fits of the model bench in ``signoff run
signoff/ccp.toml`` at commit 68ab3c4.

=======  ========================================  ======  =======  =======  =======
Name     Meaning                                   Unit    tt       ss_cold  ff_hot
=======  ========================================  ======  =======  =======  =======
A1       open-circuit gain, stage 1                        0.9869   0.9881   0.9881
C1       effective capacitance, stage 1            pF      10.345   8.732    11.530
QREV1    reverse charge a packet, stage 1          fC      68.1     55.1     104.5
QIN1     input charge over output, stage 1         fC      -3.7     -3.0     -2.7
QBP1     driver charge over output, stage 1        fC      773      656      903
A2       open-circuit gain, stage 2                        0.9884   1.0021   0.9888
C2       effective capacitance, stage 2            pF      10.141   7.510    11.398
QREV2    reverse charge a packet, stage 2          fC      57.4     45.4     89.5
QIN2     input charge over output, stage 2         fC      -3.2     -2.4     -2.4
QBP2     driver charge over output, stage 2        fC      746      608      873
QCLK     clock generator charge a packet           fC      157      135      194
IIDLE    supply current while skipping             uA      17.60    15.36    25.33
CTOTAL   C_OUT, load and wire capacitance          pF      112.65   105.50   120.18
RDIV     divider string                            Mohm    1.1183   1.2243   1.0215
RATIO0   TAP over VOUT, code 0                             0.32787  0.32787  0.32825
RATIO3   TAP over VOUT, code 3                             0.30169  0.30175  0.30170
RATIO7   TAP over VOUT, code 7                             0.27298  0.27294  0.27307
VOFFSET  trip point of TAP above VREF              mV      1.215    1.220    1.214
=======  ========================================  ======  =======  =======  =======

VREF is 1.2 V. The output resistance of a stage is T / (2 C), 4.83 and
4.93 kohm at tt. The bench prints all eight ratios, and the others lie
between those given.

4. Model bench
==============

The command bench ``model`` (``scripts/model.tcl run``) runs two decks at
each corner, one ngspice process at a time, and the model between them.

``bench/model_stages.sp`` drives each stage from the real clock generator
and its own two plate drivers, with its input on a source and its output
on a source stepped through three levels below the ideal output. It reads
the output, input, driver and clock-generator currents, and the reverse
charge of the four main switches, over three cycles at each level, and
the supply currents over three idle cycles. The same run gives the divider
ratios (string on 4.0 V, SEL stepped through the codes and each ratio read
at TAP, through its own switch), the comparator trip point (TAP ramped 2 mV a
cycle across VREF), and the capacitance of the output reservoir (on a
ramp). A line through the three packets of each stage gives C and the
intercept, and the mean reverse charge splits the intercept into A and
QREV. QIN, QBP and QCLK are means over the levels.

``bench/model_open.sp`` is the pump deck's circuit with the divider on
code 3 and without the ammeters. It starts near the open-loop levels and
averages VOUT over the last 1 us of 5 us. The model runs the same open loop
(``model/pump_open_tb.sv``) for 30 us from zero and averages its last 2 us.

The table gives the match of the same runs. Every corner meets the 3 %
of model_match. The wall times are those of each whole command on the
8-core machine, shared with other work.

=========  ==========  ===============  =========  ===========  ==========
Corner     VOUT model  VOUT transistor  Error %    Line dev. %  Wall time
=========  ==========  ===============  =========  ===========  ==========
tt         5.1091 V    5.1049 V         0.082      0.27, 0.43   78 s
ss_cold    4.5441 V    4.5485 V         0.096      1.38, 3.19   74 s
ff_hot     5.6601 V    5.6547 V         0.096      0.20, 0.25   70 s
=========  ==========  ===============  =========  ===========  ==========

The line deviation is the largest departure of a stage's packets from its
fitted line, against its largest packet (stage 1, stage 2). The slope
falls as the packet grows, most at ss_cold.

Both decks step at most 0.2 ns, which the plate edges (0.15 to 0.25 ns)
allow. At tt the open-loop deck gave 5.104901 V at 0.2 ns and 5.104920 V
at 0.05 ns, and the model with the stage deck's fit at 0.05 ns gave
5.10897 V against 5.10911 V.

5. Recorded runs
================

``make model-records`` runs the model in closed loop under ``ccp_ctrl``
(``model/pump_loop_tb.sv``) with the parameters of each corner from
``build/model``, and writes ``load.txt``, ``trim.txt`` and ``step.txt``
there. Each run starts from zero, settles for 40 us, and measures the
second half of a 20 us segment (100 cycles). The tables below are from
that command with the fits of section 3.

5.1 Load
--------

The table gives the mean output, the efficiency (load power over supply
power) and the supply current at the default code and the corner's
supply.

======  ======================  ======================  ======================
Load    tt                      ss_cold                 ff_hot
uA      V / % / uA              V / % / uA              V / % / uA
======  ======================  ======================  ======================
0       4.0360 / 0 / 30.9       4.0087 / 0 / 26.9       4.0677 / 0 / 38.9
5       4.0301 / 25.2 / 44.4    4.0028 / 28.6 / 43.3    4.0621 / 19.5 / 52.5
10      4.0289 / 35.9 / 62.3    3.9982 / 41.3 / 59.7    4.0558 / 28.1 / 73.0
15      4.0216 / 44.1 / 75.9    3.9966 / 47.5 / 78.0    4.0507 / 37.6 / 81.6
20      4.0166 / 47.4 / 94.2    3.9927 / 51.7 / 95.3    4.0412 / 40.5 / 101
25      4.0115 / 49.5 / 113     3.9927 / 55.2 / 112     4.0414 / 42.7 / 120
30      4.0080 / 52.9 / 126     3.9925 / 57.7 / 128     4.0372 / 45.2 / 135
35      4.0095 / 54.0 / 144     3.9867 / 59.2 / 145     4.0318 / 47.7 / 149
40      4.0115 / 56.5 / 158     3.9777 / 61.0 / 161     4.0193 / 49.5 / 164
======  ======================  ======================  ======================

At 20 uA the model pumps 17 % of cycles at tt, 33 % at ss_cold and 11 %
at ff_hot, and at 40 uA 31, 62 and 20 %. Against the whole-circuit transistor runs of
the sign-off at commit 68ab3c4, the model's output at 20 uA is 20 mV high
at tt (4.0166 against 3.9971 V), its efficiency there 0.5 points high and
its no-load supply current 1.4 uA low (30.9 against 32.3 uA). Its ripple
(105 to 169 mV at 20 uA) exceeds the transistors' (83 to 143 mV), because
the packets of a regulating loop are larger than those of the fit.

5.2 Trim over supply
--------------------

The model was run at every code and at 1.62, 1.8 and 1.98 V with each
corner's parameters, at 20 uA. A code regulates when the loop pumps at
most 90 % of cycles, as the regulate_headroom row asks. Every code
regulates at every corner and supply. The table gives the outputs of
codes 0, 3 and 7 and the share of cycles pumped at code 7, the highest
demand.

=========  =======  ========  ========  ========  ============
Corner     VDD (V)  Code 0 V  Code 3 V  Code 7 V  Code 7 duty
=========  =======  ========  ========  ========  ============
tt         1.62     3.6958    4.0024    4.4026    56 %
tt         1.80     3.7103    4.0166    4.4217    24 %
tt         1.98     3.7363    4.0412    4.4413    16 %
ss_cold    1.62     3.6827    3.9927    4.4021    67 %
ss_cold    1.80     3.6916    4.0059    4.4229    30 %
ss_cold    1.98     3.7199    4.0248    4.4326    19 %
ff_hot     1.62     3.6905    3.9913    4.4003    50 %
ff_hot     1.80     3.7159    4.0174    4.4191    22 %
ff_hot     1.98     3.7393    4.0412    4.4417    15 %
=========  =======  ========  ========  ========  ============

Each fit was made at its corner's supply. Away from it, only A x VDD
scales with the supply, while the charges and C stay as fitted.

5.3 Load step
-------------

The load steps from 0 to 20, 40 and back to 20 uA at the default code,
20 us a step. The table gives the mean over the second half of each step
and the extremes over the whole step, including its transient.

=========  =======  ========  ========  ========  ======
Corner     Load uA  Mean V    Min V     Max V     Duty %
=========  =======  ========  ========  ========  ======
tt         0        4.0360    3.9769    4.0994    3
tt         20       4.0164    3.9507    4.0830    17
tt         40       4.0113    3.9244    4.1195    31
tt         20       4.0161    3.9507    4.0830    17
ss_cold    0        4.0087    3.9762    4.0418    5
ss_cold    20       3.9925    3.9491    4.0540    35
ss_cold    40       3.9778    3.9208    4.0437    61
ss_cold    20       3.9925    3.9397    4.0540    34
ff_hot     0        4.0677    3.9773    4.1544    2
ff_hot     20       4.0417    3.9569    4.1321    11
ff_hot     40       4.0202    3.9272    4.1240    21
ff_hot     20       4.0414    3.9563    4.1267    11
=========  =======  ========  ========  ========  ======

6. Limits of the model
======================

The stage lines are fitted over packets up to two to three times those of
the open loop at 20 uA. A regulating loop draws larger packets from a
lower output, where the real stage delivers less than the line, so the
model's ripple and mean output run high. The start-up clamp is not
modelled, so VMID and VOUT start from zero rather than a threshold below
VDD, and start-up is not a figure of the model. The tap time constant
(under 4 ns) is left out, because TAP is sampled 50 ns after the last
packet. VOFFSET is the systematic trip point of the schematic comparator,
with no mismatch, found to within 1 mV. IIDLE holds the clock generator, both replica clocks
and the comparator, and leaves out the controller.
