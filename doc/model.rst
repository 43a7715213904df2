=====================================
ccp pump model
=====================================

``model/ccp_pump.sv`` is a real-number SystemVerilog model of the analog
part of the pump: its stages with their plate drivers and clock
generator, the output reservoir, the divider and the comparator. The
parameter STAGES (``+stages=N``) sets two stages for ccp and three for
ccp3 (section 7). It runs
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

and draws QIN more than that from its input. The inner nodes hold no
charge of their own, so every stage passes the packet q_N of the last
stage plus the extra input charge of the stages after it,
q_k = q_N + sum of QIN_j over j > k, and the chain of N stages gives

    q_N = [VDD (1 + sum A_k) - VOUT - sum (QREV_k + sum_{j>k} QIN_j) / C_k] / sum 1/C_k

which fixes every inner node (VMID is the output of stage 1) at each
packet. The packet of the last stage then charges CTOTAL. The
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

Each parameter has a default and is replaced at run time by the plusarg
of its name in lower case (``+c1=9.51e-12``). The model bench writes the
plusargs of each corner into ``build/model/CORNER.args`` (ccp3's into
``build/model/ccp3/``), each led by ``+stages=N``. The defaults
are the tt fit of the run below, so the logic bench, which passes no
plusargs, models the present stage. The table gives the fits of the model bench in the sign-off run of
commit e095a36 (``signoff run signoff/ccp.toml``), on the extracted stage,
plate driver and clock generator.

=======  ========================================  ======  =======  =======  =======
Name     Meaning                                   Unit    tt       ss_cold  ff_hot
=======  ========================================  ======  =======  =======  =======
A1       open-circuit gain, stage 1                        0.9941   0.9942   0.9949
C1       effective capacitance, stage 1            pF      9.507    8.263    10.289
QREV1    reverse charge a packet, stage 1          fC      34.9     29.3     53.4
QIN1     input charge over output, stage 1         fC      -3.1     -2.5     -2.1
QBP1     driver charge over output, stage 1        fC      796      681      916
A2       open-circuit gain, stage 2                        0.9949   0.9957   0.9955
C2       effective capacitance, stage 2            pF      9.435    8.159    10.214
QREV2    reverse charge a packet, stage 2          fC      33.0     28.2     50.7
QIN2     input charge over output, stage 2         fC      -2.8     -2.5     -1.9
QBP2     driver charge over output, stage 2        fC      780      666      900
QCLK     clock generator charge a packet           fC      157      134      192
IIDLE    supply current while skipping             uA      17.58    14.80    25.33
CTOTAL   C_OUT, load and wire capacitance          pF      112.65   105.50   120.18
RDIV     divider string                            Mohm    1.1183   1.2243   1.0215
RATIO0   TAP over VOUT, code 0                             0.32787  0.32787  0.32825
RATIO3   TAP over VOUT, code 3                             0.30169  0.30175  0.30170
RATIO7   TAP over VOUT, code 7                             0.27298  0.27294  0.27307
VOFFSET  trip point of TAP above VREF              mV      1.215    1.220    1.214
=======  ========================================  ======  =======  =======  =======

VREF is 1.2 V. The output resistance of a stage is T / (2 C), 5.26 and
5.30 kohm at tt. The bench prints all eight ratios, and the others lie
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

The table gives the match of the same runs in the sign-off run of commit
e095a36. Every corner meets the 3 % of model_match.

=========  ==========  ===============  =========  ===========
Corner     VOUT model  VOUT transistor  Error %    Line dev. %
=========  ==========  ===============  =========  ===========
tt         5.1194 V    5.1144 V         0.098      0.22, 0.20
ss_cold    4.5537 V    4.5519 V         0.039      0.35, 0.33
ff_hot     5.6673 V    5.6567 V         0.188      0.21, 0.19
=========  ==========  ===============  =========  ===========

The line deviation is the largest departure of a stage's packets from its
fitted line, against its largest packet (stage 1, stage 2). It is largest
at ss_cold.

Both decks step at most 0.2 ns, which the plate edges of the run (0.16 to
0.25 ns) allow. When the model was added (commit 778f70c, tt, on the
stage of that commit), the open-loop deck gave 5.104901 V at 0.2 ns and
5.104920 V at 0.05 ns, and the model with the stage deck's fit at 0.05 ns
gave 5.10897 V against 5.10911 V.

5. Recorded runs
================

``make model-records`` runs the model in closed loop under ``ccp_ctrl``
(``model/pump_loop_tb.sv``) with the parameters of each corner from
``build/model``, and writes ``load.txt``, ``trim.txt`` and ``step.txt``
there. Each run starts from zero, settles for 40 us, and measures the
second half of a 20 us segment (100 cycles). The tables below are from
that command with the fits of section 3, which are those of the sign-off
run of commit e095a36.

5.1 Load
--------

The table gives the mean output, the efficiency (load power over supply
power) and the supply current at the default code and the corner's
supply.

======  ======================  ======================  ======================
Load    tt                      ss_cold                 ff_hot
uA      V / % / uA              V / % / uA              V / % / uA
======  ======================  ======================  ======================
0       4.0332 / 0 / 30.3       4.0099 / 0 / 26.7       4.0564 / 0 / 37.8
5       4.0311 / 25.4 / 44.1    4.0037 / 28.8 / 42.8    4.0493 / 18.6 / 55.0
10      4.0228 / 35.3 / 63.4    3.9995 / 40.9 / 60.4    4.0447 / 27.7 / 73.9
15      4.0264 / 43.5 / 77.1    3.9942 / 49.3 / 75.0    4.0436 / 34.8 / 88.0
20      4.0141 / 47.1 / 94.8    4.0021 / 53.8 / 91.8    4.0396 / 38.7 / 105
25      4.0083 / 50.1 / 111     3.9926 / 55.3 / 111     4.0312 / 44.2 / 115
30      3.9997 / 52.5 / 127     3.9927 / 56.8 / 130     4.0282 / 46.0 / 133
35      4.0118 / 53.7 / 145     3.9863 / 59.7 / 144     4.0288 / 47.0 / 152
40      4.0207 / 56.0 / 159     3.9756 / 60.5 / 162     4.0236 / 48.0 / 169
======  ======================  ======================  ======================

At 20 uA the model pumps 18 % of cycles at tt, 33 % at ss_cold and 13 %
at ff_hot (the transistors 17, 29 and 11 %), and at 40 uA 32, 60 and 22 %.
Against the whole-circuit transistor runs of the sign-off of commit
e095a36, the model's output at 20 uA is 13 mV high at tt (4.0141 against
4.0007 V), its efficiency there 0.3 points high (47.1 against 46.8 %) and
its no-load supply current 0.6 uA low (30.3 against 30.9 uA). Its ripple
(99 to 171 mV at 20 uA) exceeds the transistors' (84 to 143 mV), because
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
tt         1.62     3.6878    3.9993    4.4018    57 %
tt         1.80     3.7061    4.0141    4.4141    26 %
tt         1.98     3.7394    4.0377    4.4306    17 %
ss_cold    1.62     3.6825    4.0021    4.4011    65 %
ss_cold    1.80     3.7052    4.0054    4.4236    29 %
ss_cold    1.98     3.7192    4.0266    4.4319    19 %
ff_hot     1.62     3.6867    3.9970    4.4022    53 %
ff_hot     1.80     3.7080    4.0143    4.4166    24 %
ff_hot     1.98     3.7301    4.0396    4.4391    16 %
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
tt         0        4.0332    3.9769    4.0929    3
tt         20       4.0147    3.9508    4.0798    18
tt         40       4.0202    3.9247    4.1063    34
tt         20       4.0149    3.9514    4.0757    18
ss_cold    0        4.0099    3.9763    4.0432    5
ss_cold    20       4.0030    3.9527    4.0549    32
ss_cold    40       3.9756    3.9236    4.0375    60
ss_cold    20       4.0017    3.9376    4.0516    34
ff_hot     0        4.0564    3.9770    4.1395    2
ff_hot     20       4.0404    3.9528    4.1239    12
ff_hot     40       4.0225    3.9284    4.1044    22
ff_hot     20       4.0374    3.9520    4.1239    13
=========  =======  ========  ========  ========  ======

6. Limits of the model
======================

The stage lines are fitted over packets up to two to three times those of
the open loop at 20 uA. A regulating loop draws larger packets from a
lower output, where the real stage delivers less than the line, so the
model's ripple and mean output run high. The start-up clamp is not
modelled, so VMID and VOUT start from zero rather than a threshold below
VDD, and start-up is not a figure of the model. The tap time constant
(under 8 ns at every corner and crossing) is left out, because TAP is
sampled 50 ns after the last packet. VOFFSET is the systematic trip point
of the extracted comparator, with no mismatch, found to within 1 mV. IIDLE holds the clock generator, both replica clocks
and the comparator, and leaves out the controller.

7. Three stages (ccp3)
======================

The command bench ``model`` of ``signoff/ccp3.toml`` (``scripts/model.tcl
run ccp3``) fits three stages in ``bench/ccp3/model_stages.sp``, each
between sources on the real clock path with its own two plate drivers. Its
inputs sit at the open-loop levels of the corner's pump load (iload_open,
which holds VOUT near 5.3 V), and its outputs drop 0.8, 1.4 and 2.0 times
a stage's share of the loss below VIN + VDD. Deeper levels would put a
stage's output below its input at ff_hot and turn its start-up clamp on.
The same deck reads the ratios of ccp3_divider, the comparator's trip point
and the capacitance of the series reservoir, whose mid-plate floats on
1 Gohm over the ramp, because the string holds it only for DC.
``bench/ccp3/model_open.sp`` runs the transistors open loop at iload_open
for 9 us (the output settles with a time constant of some 2.3 us at tt),
and the model runs at the same load. The decks share their measures with
ccp's through ``bench/model_*.inc``.

Stages 1 and 3 take the same phase and sit in wells of their own, so their
fits are the same to the printed digits. ``make model-records-ccp3`` writes
the load, trim and step records of ccp3 into ``build/model/ccp3``. The
table below is its trim record at commit 01eb2b8, at 20 uA: codes 0, 3
and 7 at every corner and supply, and the share of cycles pumped at code 7.
Every code of every corner and supply regulates (at most 38 % of cycles
pumped).

=========  =======  ========  ========  ========  ============
Corner     VDD (V)  Code 0 V  Code 3 V  Code 7 V  Code 7 duty
=========  =======  ========  ========  ========  ============
tt         1.62     4.7385    4.9792    5.3341    32 %
tt         1.80     4.7579    5.0002    5.3427    20 %
tt         1.98     4.7785    5.0183    5.3636    15 %
ss_cold    1.62     4.7347    4.9835    5.3337    38 %
ss_cold    1.80     4.7500    4.9943    5.3375    23 %
ss_cold    1.98     4.7697    5.0104    5.3546    17 %
ff_hot     1.62     4.7372    4.9815    5.3320    30 %
ff_hot     1.80     4.7534    5.0012    5.3421    19 %
ff_hot     1.98     4.7720    5.0171    5.3617    14 %
=========  =======  ========  ========  ========  ============

The output rises by some 40 mV from a 1.62 V to a 1.98 V supply at every
code, as the packets, and with them the share of the ripple above the
threshold, grow with the supply. The model's code 0 at tt (4.758 V) lies
8 mV above the transistors' trim bench in the CI run of bbfea4e
(4.750 V), and its code 7 (5.343 V) 4 mV above (5.339 V).

The table below gives the fits and the match of the model bench in the CI
run of commit bbfea4e, on the extracted stage, plate driver and clock
generator. Every corner meets the 3 % of ccp3's model_match.

=========  ==========  ======  ======  =======  =======  ========  ==========  =========
Corner     iload_open  A1, A3  A2      C1 (pF)  C2 (pF)  VOUT mod  VOUT trans  Error %
=========  ==========  ======  ======  =======  =======  ========  ==========  =========
tt         112 uA      1.0132  1.0131  8.792    8.812    5.3262 V  5.3041 V    0.42
ss_cold    65 uA       1.0077  1.0076  7.685    7.714    5.2030 V  5.1958 V    0.14
ff_hot     165 uA      1.0232  1.0231  9.326    9.342    5.3759 V  5.3396 V    0.68
=========  ==========  ======  ======  =======  =======  ========  ==========  =========

The largest departure of a stage's packets from its line is 0.40 to
0.46 %. The fits differ from ccp's (section 3), whose levels lie nearer
the open loop at 20 uA; the cause was not studied further.
