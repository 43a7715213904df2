=====================================
ccp simulation settings
=====================================

Every deck runs ngspice with Gear integration and one thread. The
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

A 1 ns step was also run on the regulate deck. It moved vout_mean by 5.4 mV
and efficiency by 3.9 points, because the supply current peaks are only a
few tenths of a nanosecond wide, so 0.5 ns was kept.

The trim deck is the regulate loop stepped through the eight codes and
takes the same 0.5 ns step; no 0.1 ns run of it was made. The pump deck
keeps its 0.05 ns step, because its reverse charge is integrated over the
plate edges themselves (0.14 to 0.23 ns); no convergence run of it was
made.
