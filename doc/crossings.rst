=====================================
ccp range crossings
=====================================

The sign-off corners pair slow devices with cold and low supply, and fast
devices with hot and high supply. The shortest bench of each block was also
run once, outside CI, where the specification's ranges cross. Every figure
below comes from the schematic, by ``signoff sim signoff/ccp.toml BENCH
--corner CORNER --at ...``.

1. Pump stages
==============

The table gives the pump bench (both stages with the clock path, open loop at
20 uA).

=========================  =========  ==========  ===========  ==========
Case                       VOUT (V)   Reverse %   Crossing ns  Junction V
=========================  =========  ==========  ===========  ==========
ss_cold at 125 C           4.583      2.03        0.017        0.12
ff_hot at -40 C            5.716      2.92        0.001        0.10
ff_hot at 1.62 V           4.637      2.42        0.017        0.13
ss_cold at 1.98 V          5.660      2.60        0.009        0.13
=========================  =========  ==========  ===========  ==========

2. Clock path
=============

The table gives the clock path bench (plate edges into 9.75 pF).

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

3. Comparator and divider
=========================

The comparator bench made all six decisions at 2 mV overdrive in each of
these cases: ss at 125 C, ff at -40 C, sf and fs at -40 C, ff at 1.62 V and
125 C, ss_cold with low resistors, ff_hot with high resistors, and tt at
1.62 V and at 1.98 V. The slowest decision was 3.13 ns (ss_cold with low
resistors). The divider bench was run in the same cases, and its figures
stayed near those at the three corners, where the tap time constant is
2.4 to 3.9 ns.
These runs were made on the present netlists of both blocks.

4. Not run
==========

The whole-circuit benches (regulate, startup, trim, idle) have not been run
at the crossings.
