=====================================
ccp range crossings
=====================================

The sign-off corners pair slow devices with cold and low supply, and fast
devices with hot and high supply. The benches below were also run once,
outside CI, where the specification's ranges cross. Each section names the
netlists it ran on.

1. Whole circuit
================

``make crossings`` runs the regulate and startup benches at four crossing
corners (``bench/crossings.toml``), each with resistors and capacitors of
the other sense to its devices. The table gives the run on the circuit of
commit e095a36, whose stages take their gates from the gate-drive
pairs, with the stage, plate drivers and clock generator extracted and the
other blocks as schematics. Every row of the two benches is met at every
crossing, and the worst start-up of the range stays at the ss_cold
sign-off corner.

==========================  ======  ======  ======  ======  ======  ======  =======  =======
Case                        Mean V  Ripple  Eff. %  t90 us  Duty %  Junct.  VMID us  Swing %
==========================  ======  ======  ======  ======  ======  ======  =======  =======
ss, 1.62 V, 125 C           3.9929  0.074   48.6    2.95    28.4    0.232   0.89     95.2
ff, 1.98 V, -40 C           4.0178  0.141   42.2    1.50    11.1    0.188   0.68     93.5
ff, 1.62 V, 125 C           3.9911  0.085   49.8    2.51    33.3    0.154   0.73     93.1
ss, 1.98 V, -40 C           4.0330  0.144   41.0    1.55    11.1    0.128   0.72     95.4
==========================  ======  ======  ======  ======  ======  ======  =======  =======

Mean and ripple are those of the regulate bench (V), duty is its share of
cycles pumped, and the junction column (V) is the larger forward bias of
the two benches. VMID is the time it spends below VDD after enable, and
swing the smallest plate-edge swing of the gate-drive pairs, both from the
startup bench. The share of cycles pumped over the end of start-up was 7
to 33 %. At ss with 1.62 V and 125 C VMID stays below VDD for 0.89 us,
close to the 1 us of its row, as at ss_cold.

2. Pump stages
==============

The table gives the pump bench (both stages with the clock path, open loop at
20 uA). These runs were made on the first stages, with bulk-switch wells and
the first plate drivers, before the well rails.

=========================  =========  ==========  ===========  ==========
Case                       VOUT (V)   Reverse %   Crossing ns  Junction V
=========================  =========  ==========  ===========  ==========
ss_cold at 125 C           4.583      2.03        0.017        0.12
ff_hot at -40 C            5.716      2.92        0.001        0.10
ff_hot at 1.62 V           4.637      2.42        0.017        0.13
ss_cold at 1.98 V          5.660      2.60        0.009        0.13
=========================  =========  ==========  ===========  ==========

3. Clock path
=============

The table gives the clock path bench (plate edges into 9.75 pF) on the first
plate drivers. That bench has since been replaced by edges measured on the
stage's own plates in the pump bench.

=========================  ===========  ===========  ===========
Case                       Fastest ns   Slowest ns   Crossing ns
=========================  ===========  ===========  ===========
ss_cold at 125 C           0.714        0.910        0.161
ff_hot at -40 C            0.552        0.598        0.030
ff_hot at 1.62 V           0.751        0.950        0.158
=========================  ===========  ===========  ===========

The clock path misses its edge window where the capacitor corner is paired
against the device corner, because a fixed driver cannot cover a 2.6 to 1
spread of drive against load within a 2 to 1 window. On the earlier 6.5 pF
driver, ff at -40 C and 1.98 V with low capacitance gave 0.44 to 0.47 ns
edges, and ss at 125 C and 1.62 V with high capacitance gave 0.87 to 1.13 ns
edges and a 0.204 ns crossing. These pairings are not sign-off corners, and
they have not been run on the 9.75 pF driver.

4. Comparator and divider
=========================

The second command of ``make crossings`` runs the comparator and divider
benches on their extracted layouts at nine cases. The table gives that run
on the drawn blocks of commit bc0d86d (Gear integration, default solver). The
comparator made all six decisions at 2 mV overdrive in every case, and the
code 3 threshold of the divider stayed within 3.9728 to 3.9783 V, inside the
3.967 to 3.987 V of its row.

==========================  ==========  ======  ========  =====  ==========  ========
Case                        Decide ns   Offset  Kickback  Iq uA  Code 3 (V)  Tap tau
                                        mV      mV                           ns
==========================  ==========  ======  ========  =====  ==========  ========
ss, 1.62 V, 125 C           2.63        -0.02   6.06      5.89   3.9768      3.62
ff, 1.98 V, -40 C           0.96        -0.17   10.15     6.15   3.9746      4.01
ff, 1.62 V, 125 C           1.54        -0.21   9.20      5.18   3.9783      3.97
sf, 1.8 V, -40 C            2.18        0.18    5.32      5.92   3.9740      7.39
fs, 1.8 V, -40 C            1.47        -0.12   7.16      5.74   3.9741      3.77
ss_cold, low resistors      7.50        0.17    2.92      5.52   3.9728      4.63
ff_hot, high resistors      1.08        -0.22   12.81     6.92   3.9782      3.93
tt, 1.62 V                  2.28        -0.01   5.67      5.12   3.9753      3.81
tt, 1.98 V                  1.23        0.00    9.14      6.90   3.9754      3.74
==========================  ==========  ======  ========  =====  ==========  ========

The slowest decision, 7.50 ns at ss_cold with low resistors, stays inside the
10 ns of the decision row, and the longest tap time constant, 7.39 ns at sf
and -40 C, inside its 30 ns. The kickback on TAP is read through the 250 kohm
source of the comparator bench. Earlier runs on the comparator schematic
and on the divider before its string was built of long units gave a
slowest decision of 3.13 ns.

5. Not run
==========

The trim and idle benches have not been run at the crossings, and the pump
and clock path benches have not been run there on the present stage and
drivers. The whole-circuit table of section 1 predates the drawn divider,
comparator and reservoir, and has not been rerun on them. The ccp3 divider
has not been run at the crossings.
