=====================================
ccp simulation settings
=====================================

Every deck runs ngspice with Gear integration, the KLU sparse solver and
one thread. The
whole-circuit decks take VDD and VSS through 1 nH and 0.5 ohm each, and
measure the output against the IP's own ground (VOUT - VSSI), because the
load and the output capacitor return there and the ground node bounces on
its bond wire at each plate edge. Each deck saves only the nodes it
measures.

1. Maximum time step
====================

The maximum step of each whole-circuit deck was chosen from a convergence
run at tt: the same deck at 0.1 ns and at the chosen step, on the schematic
stages and drivers of the circuit with the replica well rails (before the
p-well rail took the higher of IN and OUT). The table gives the figures of
both runs and their wall times on a loaded 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 14 12 40 34

   * - Deck
     - Chosen step
     - Figures at 0.1 ns against the chosen step
     - Wall time
   * - regulate
     - 0.5 ns
     - vout_mean 4.0008 and 4.0009 V, efficiency_pct 50.46 and 50.49,
       fwd_max_v 0.1346 and 0.1348 V
     - 334 s and 132 s
   * - startup
     - 0.5 ns
     - t90_us 4.567 and 4.561, vmid_min 0.7363 and 0.7362 V, fwd_max_v
       0.1668 and 0.1677 V
     - 769 s and about 300 s
   * - idle
     - 0.5 ns
     - iq_ua 21.617 and 21.610, vout_idle 4.0186 and 4.0186 V
     - 523 s and 221 s
   * - reenable
     - 0.5 ns
     - reenable_delay_ns 110.706 and 110.697, vout_after 3.9971 and 3.9973 V
     - 587 s and 263 s

A 1 ns step was also run then on the regulate deck of that time, which took
its figures over a fixed window. It moved vout_mean by 5.4 mV and
efficiency by 3.9 points, and 0.5 ns was kept.

The regulate, startup, idle and trim decks now step at most 1 ns, from the
convergence runs in the table below, made on the extracted core of commit
f0e8e65 against the same decks at 0.5 ns (the CI run of 9252e36 for ccp,
runs of the 0.5 ns decks for ccp3, whose regulate and startup runs had the
first divider string, 1244 units). Their means run over whole skip
periods (section 2), and the step control of the Gear method still takes
short steps through every plate edge. The wall times were taken on a
loaded machine and show the ratio only. The reenable deck followed later,
against the CI run of bbfea4e, because CI on 8 cores ended at 25.0 min
with it at 0.5 ns (its spec run and the planted fault that reruns it).

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Deck
     - Corner
     - Figures at 0.5 ns and at 1 ns
   * - regulate
     - tt
     - vout_mean 4.0007 and 4.0008 V, ripple_pp 96.80 and 96.81 mV,
       efficiency_pct 46.76 and 46.79, fwd_max_v 0.1467 and 0.1458 V;
       107 s and 75 s
   * - regulate
     - ff_hot
     - vout_mean 4.0292 and 4.0293 V, ripple_pp 142.6 and 142.5 mV,
       efficiency_pct 39.36 and 39.38, fwd_max_v 0.1442 and 0.1457 V
   * - ccp3 regulate
     - tt
     - vout_mean 5.0093 and 5.0094 V, efficiency_pct 44.88 and 44.91,
       fwd_max_v 0.1841 and 0.1839 V; 144 s and 112 s
   * - ccp3 regulate
     - ff_hot
     - code 3: vout_mean 5.0268 and 5.0269 V, vout_peak 5.0951 and
       5.0953 V, fwd_max_v 0.2009 and 0.1985 V; code 7: vout_mean 5.3332
       and 5.3334 V, vout_peak 5.3946 and 5.3947 V; 180 s and 109 s
   * - startup
     - ss_cold
     - t90_us 2.7186 and 2.7194, swing_min_pct 94.30 and 94.31,
       vmid_low_us 0.9055 and 0.9048, fwd_max_v 0.2130 and 0.2115 V;
       557 s and 321 s
   * - ccp3 startup
     - ss_cold
     - t90_us 3.772 and 3.787, swing_min_pct 93.89 and 94.30, fwd_max_v
       0.1838 and 0.1811 V, duty_pct 27.5 and 33.2 (a different burst
       pattern in the last 1.5 us); 365 s and 339 s
   * - idle
     - ff_hot
     - iq_ua 46.442 and 46.441; 303 s and 226 s
   * - trim
     - tt
     - every code within 0.2 mV, step_min 93.03 and 93.02 mV, step_max
       112.92 and 112.90 mV; 746 s and 423 s
   * - ccp3 model_open
     - tt
     - vout_open 5.30342 and 5.30410 V (0.2 ns against 1 ns)
   * - reenable
     - tt
     - reenable_delay_ns 110.846 and 110.850, vout_after 3.99759 and
       3.99781 V; 204 s in CI and 174 s alone

The convergence runs of the idle and reenable decks above were made on
copies of the decks; the committed idle, reenable and trim decks kept a
0.1 ns step through commit 1fd3ae1, and took 430 to 770 s each in CI. They now
ran at 0.5 ns until the runs above. The trim deck at 0.5 ns, against the same deck at 0.1 ns in
the CI run of 3c41a62 (extracted core, tt), gave the codes within 0.2 mV,
step_min 94.81 and 94.79 mV, step_max 109.15 and 109.14 mV, in 463 s of
processor time against 771 s. The reenable deck, shortened as below, gave
reenable_delay_ns 110.84 and vout_after 3.9978 V against 110.81 and 3.9977 V.

The pump deck keeps its 0.05 ns step, because its reverse charge is
integrated over the plate edges themselves (0.14 to 0.23 ns); no
convergence run of it was made.

2. Measuring windows
====================

The regulated output is a limit cycle of bursts and skipped cycles, and the
output capacitors (C_OUT and the 50 pF load, 112.5 pF) hold a different
charge at each instant of it. A mean over a fixed window therefore depends
on where the window cuts the cycle. The efficiency moves most, because a
ripple of 143 mV at ff_hot stores or releases up to 64 pJ against the
240 pJ delivered in 3 us.

The regulate deck takes its mean output, supply current and efficiency from
the first burst after the settling time to the last one. A burst starts at
the first clock edge after the output has drooped below the threshold, so
the output is within one cycle's droop (18 mV) at both ends, and the energy
difference that remains is counted as delivered. Ripple, duty, peak current
and the junction rows keep a fixed window. The table below compares three
runs at tt, ss_cold and ff_hot on the extracted core: the fixed 1.5 to
4.5 us window of the CI run of 3c41a62 (start at 3.90 V), the burst window
of a 3.2 us run from 3.90 V with 1.2 us to settle (commit bdc1c19), and the
burst window of the committed 2.8 us run from 3.97 V with 1.0 us to settle.

.. list-table::
   :header-rows: 1
   :widths: 19 27 27 27

   * - Figure
     - Fixed, 4.5 us run
     - Burst, 3.2 us run
     - Burst, 2.8 us run
   * - vout_mean (V)
     - 3.9983, 3.9862, 4.0284
     - 3.9971, 3.9857, 4.0302
     - 4.0021, 3.9881, 4.0240
   * - ripple_pp (V)
     - 0.0958, 0.0846, 0.1427
     - 0.0957, 0.0831, 0.1427
     - 0.0952, 0.0831, 0.1427
   * - efficiency_pct
     - 46.7, 54.5, 44.9
     - 46.9, 51.7, 39.6
     - 46.6, 51.7, 39.3

A fixed 1.2 to 3.2 us window on the 3.2 us runs gave efficiency 48.4, 55.5
and 38.3 %, which shows the size of the error that the burst window
removes. The 2.8 us run holds two to four skip periods in its window, and
its means lie within 5 mV and 0.3 points of the longer run. It takes about
70 s of processor time against 115 s, which matters because the regulate
deck runs 33 times in a sign-off (30 of them mismatch samples). A 2.6 us
run was tried first: two mismatch samples at ff_hot, with skip periods of
0.8 to 0.9 us, had a single burst start in its window, and the fixed
window that then stands ended on the last time point, where a measure
finds nothing. The fixed window now ends 10 ns before the run does.

With no load a skip period lasts about 5 us. The idle deck starts just
above the threshold, runs 8 us and averages the supply current from the
start of the first burst to the start of the last, where the output is
within 8 mV of the threshold. In the sign-off run of commit 68ab3c4 it
read 32.3, 28.5 and 39.5 uA at tt, ss_cold and ff_hot. Started 10 mV lower,
the first burst began 10 mV below the others and the figures were 32.6,
29.2 and 40.5 uA; the fixed 2 to 8 us window of the CI run of 3c41a62 had
read 25.4, 27.1 and 37.0 uA, with one burst or none inside it. The reenable deck disables from 1 to 4 us and
takes the recovered output from 6 to 7.5 us, 2 us after the re-enable as
before.

The ccp startup deck runs 8 us and ccp3's 7 us from time zero (EN at
0.56 us). At ss_cold READY rises 3.65 and 4.75 us after EN, so the final
value over the last 1.5 us is taken in regulation. A pump that has not
regulated by the end reports a t90 of 1000 us, so a short run can never
pass the start-up row. At ss_cold the ccp deck gave t90_us 2.7194 at 11 us
and 2.7176 at 8 us, and took 201 s of processor time on an idle machine.

3. Stage measures
=================

The startup, regulate, pump and stage decks share four measures of the
stages, each kept in one include, and take the stage instances, their
ports and their plates from lists that the deck sets, so that the decks of
ccp (two stages) and ccp3 (three) use the same code.

=================  ==========================================================
Include            Figures
=================  ==========================================================
junctions.inc      fwd_max_v, the largest forward bias of any n+ region over
                   the p-well, any p+ region over the n-well, the ports and
                   wells against each other and the substrate over the deep
                   n-well; vgate_max_v, the largest gate-to-drain, source or
                   body voltage of any 5 V stage MOS; vjunction_max_v, the
                   largest drain, source or well junction voltage
gate_swing.inc     swing_min_pct, the smallest step of a gate-drive pair's
                   free node at a plate edge, over the plate's own step
gate_drive.inc     drive_min_pct, the smallest gate drive of the main
                   switches over VDD in a pump that runs every cycle: the
                   high one of GA and GB over IN, OUT over the low one of HA
                   and HB
mim.inc            mim_max_v, the largest voltage across any MIM of the
                   stages (flying, gate-drive pair and replica capacitors)
                   and across the node pairs of the list mims (divider
                   compensation, output reservoir)
=================  ==========================================================

The whole-circuit measures sit in includes of their own as well:
regulate.inc (mean output over whole skip periods, ripple, efficiency,
duty), startup.inc (t90, READY, time the first stage's output spends below
VDD), idle.inc (no-load current over whole skip periods), pump.inc
(open-loop output, reverse charge, well charge, plate edges and crossings,
supply) and code_means.inc (trim means). drive.inc and supply.inc hold the
supplies, clock, reference and controller, and trim_codes.inc the trim
stimulus. Each deck places its own top cell.

ngspice finds a vector before a node of the same name, so v(half) read a
counter of gate_drive.inc instead of ccp3's node HALF (ccp design failures,
section 13). A shared include therefore names no vector after a node of
either top cell.

The swing is read over the whole half period after each edge, because at
start-up a plate carries its whole flying capacitor and settles over some
20 ns. In two startup runs at tt on the extracted core, with the switches
at twice their present width and the swing taken over VDD, the first 8 ns
after each edge gave 87 % and the whole half period 94.5 %. The gate drive is not
held at start-up: while the outputs are still low, VMID moves by up to
0.5 V within a half period, and the drive of the stage-1 PMOS against VMID
then dips to 0.7 VDD at ss_cold although the pairs swing fully.

ngspice reads the count of a repeat when it enters the enclosing loop, so
a list that the loop itself builds cannot set the count of a repeat nested
in it. junctions.inc therefore collects every device of every stage first
and checks them in loops of their own.

ngspice lowercases the directories of its sourcepath, so an include within
an include was not found in a clone whose path held a capital letter (ccp
design failures, section 20). The project's command benches and the
measure tests therefore run each deck beside a link named bench to the
project's benches, and every include names its file from there.

4. Run time
===========

With every analog block extracted, the regulate deck at tt on the commit
bc0d86d circuit took 75 s alone, as before, but 87 to 95 s with eight
copies at once on the 8-core machine, against 66 to 78 s for the circuit
of cdfe54b. The extracted comparator adds 11 % of timepoints (8590
against 7747), and the extracted divider, whose coupling capacitors join
its string, taps and bus, makes each step dearer: with the divider as
schematic the eight copies took 71 to 78 s, with the comparator as
schematic 78 to 88 s. The CI run of bc0d86d took 31.9 min and 205.3
processor-minutes.

ngspice's KLU solver ran the same deck in 41 to 50 s alone and 69 to 74 s
with eight copies at once, with vout_mean, ripple_pp, fwd_max_v and
mim_max_v equal to five digits (3.99976 V, 92.50 mV, 0.16634 V,
4.0425 V), so every configuration now uses it. The CI run of the commit
that made this change took 20.8 min and 144.5 processor-minutes.
