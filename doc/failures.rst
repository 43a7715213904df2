=====================================
ccp design failures
=====================================

Each entry gives what failed, why, and what was changed.

1. Stage transient stalled on the p-well junction
-------------------------------------------------

The first stage netlist carried the p-well to deep n-well junction as the
kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn``. The open-loop pump
stopped with "timestep too small" within the first femtoseconds, or crawled
at thousands of points a nanosecond, at every corner. The same circuit ran
1 us in under a second without that diode. The deep n-well to substrate
diode (``diode_ps2dn``) behaves. Fix: the p-well junction is carried as its
zero-bias capacitance, and its forward bias is held by the junction rows.

2. Reverse charge read twenty times too high
--------------------------------------------

The pump bench first gave 39 % reverse charge at tt with 6 um and 12 um
switches, and 12 % to 16 % with the switches cut to a quarter. The reverse
current was a trapezoidal-rule ringing of the ammeter currents at each plate
edge: the same run at a 10 ps step gave 0.5 %, and with Gear integration at
the normal step 0.3 %. Fix: every simulation of the project runs with
``method=gear`` (the ``[spice]`` options of the sign-off configuration).

3. Well bias lags the flying nodes in skip mode
-----------------------------------------------

In regulation the largest stage junction forward bias is 0.65 V at tt, 0.41
V at ss_cold and 0.92 V at ff_hot (limit 0.4 V), from the rising flying node
against its n-well and the falling node against its p-well, at each packet
in skip mode. Each packet lifts a node past the stage output, and the
cross-coupled bulk switches only start to conduct once the opposite node has
moved, so the well follows late. On the first-cut stages, two wider pairs of
bulk switches were tried in the same bench at tt, with the peak taken from
the first edges after enable: 4/8 um gave 0.87 V and 10/20 um gave 1.04 V,
against 1.09 V for 2/4 um, so width alone does not close it. Fix: the
bulk switches were removed, and each well is held on a rail where the nodes
will go (entry 6).

4. Start-up too slow at ss_cold
-------------------------------

From an empty output at ss_cold the output rose at about 0.3 V/us and was
still at 2.82 V 10 us after enable (start-up row). The startup bench first
read this as a met 8.5 us, because it took 90% of whatever the output reached
at the end of the run. The bench now reports the whole run when the output
has not reached regulation, and the row fails.

Cause: each PMOS switch is gated by the other flying node, whose low level is
the stage input, so it stops conducting a flying node \|VTP\| above the stage
input. At ss_cold (VDD 1.62 V, \|VTP\| about 1.1 V) each packet then carries
only about C (VDD - \|VTP\|), so the pump delivers a near-constant current
whenever its output is below the input plus \|VTP\| of the stage, which at
ss_cold holds all the way to regulation.

Attempts, each the startup bench at ss_cold (output at the end of the run):
stage 1 NMOS widened from 4.2 to 12 um (2.58 V), both stages' NMOS at 12 um
(2.58 V), every switch doubled (2.84 V), and PMOS start-up bypasses from each
stage input to its output of 2 and 4 um (2.89 V for both). None of them
raises the charge a packet carries, which is what limits the rate.

Fix: the flying capacitors were raised from 6.5 to 9.75 pF a branch, with
the plate drivers scaled to keep 0.5 to 1 ns edges, the switches resized by
equation (31) with the same fitted k, and the reservoir raised from 50 to
62.5 pF to hold the larger packets under the ripple limit. A first try with
4.2 um and 15 um switches reached regulation 8.1 us after enable at
ss_cold; with the resized switches the startup bench gives 7.6 us.

5. Half-window means did not show settling
------------------------------------------

The regulate and startup benches first judged settling by the difference of
the means of the two halves of the window (5 mV at most). In skip mode each
1.5 us half holds two or three bursts, so the halves of a settled loop
differed by up to 11.5 mV at tt, and the test failed without a fault. Fix:
regulation is judged by the share of cycles pumped, which a pump that cannot
hold the load keeps at 100 %. The half-window difference is still printed.

6. Replica p-well rail lifted above the supply
----------------------------------------------

The wells of ``ccp_stage`` are held on rails from two small replica
doublers, the n-well at IN + VDD and the p-well at OUT - VDD. In the first
cut both replicas took their plates from an inverter pair on the gated
clock, so during each clock edge both replica nodes were high together for
a few tens of picoseconds. The p-well replica's NMOS pair then conducted
from the high nodes into the p-well, which rose from 1.72 V to 2.1 V in the
pump bench at tt, above the stage input, and forward-biased it against the
NMOS sources (reverse charge 15.9 % on the stage-1 input ammeter). Fix: a
NOR latch splits the gated clock into two phases whose highs never overlap.
The p-well replica takes the two phases and the n-well replica their
complements, whose lows never overlap. The pump bench then gives a junction
peak of 0.11 V at tt, 0.15 V at ss_cold and 0.13 V at ff_hot.

7. Plate drivers sized for the wrong load
-----------------------------------------

The first plate drivers (output PMOS 192 um) were sized against a bench that
held the top plate on an ideal source, so they drove the whole 9.75 pF MIM.
In the stage the top plate floats through the edge, and the drivers gave
46 to 62 ps plate edges. With the supply through 1 nH and 0.5 ohm bond
wires the pump bench at tt drew 26 mA peaks and the pad supply dipped to
1.34 V. Fix: the output PMOS was cut to 24 um (NMOS 6.4 um) with the
earlier stages scaled to keep the skew. Slower edges cost reverse charge,
because the cross-coupled pair conducts from the output back to the input
while both plates are mid-swing. At tt the worst switch gave 7.7 % with a
9 um output PMOS, 6.8 % with 16 um, 6.4 % with 24 um and 5.7 % with 36 um,
and 24 um keeps the peak supply current at 7.5 mA.

8. Output ripple read the ground bounce
---------------------------------------

With VDD and VSS fed through 1 nH and 0.5 ohm bond wires, the regulate
bench first gave 190 mV of ripple at tt against 80 mV on the ideal supply.
The output was measured against the board ground, while the load and the
output capacitor return to the IP's own ground, which rings by about
70 mV at every 0.15 ns plate edge. Fix: every whole-circuit bench measures
the output against the IP's ground (VOUT - VSSI), which the load sees.

9. Start-up too slow at ss_cold with the well rails
---------------------------------------------------

From the disabled state at ss_cold the output reached only 2.89 V 10.4 us
after enable (start-up row, 10 us to 90 %). At tt it takes 4.6 us. While
the output of a stage is still low, its p-well rail at OUT - VDD lies far
below its input, so the stage's NMOS switches run with up to 2.7 V of
source-body bias. In the startup bench stage 2 then holds VMID near 0.55 V
for about 6 us, and stage 1 charges its flying capacitors only part of the
way in each half period.

Attempts, each the startup bench at ss_cold (output at 11 us, largest
junction forward bias):

- start-up clamp in the substrate at 4 and 10 um (2.89 V, 0.18 V);
- p-well rail from the higher of IN and OUT through a cross-gated PMOS pair
  (3.02 V, 0.45 V). Inside a threshold of each other neither PMOS
  conducts, so the rail held a stale low value late in start-up, and the
  first plate edge forward-biased the flying nodes against the raised rail.
  It was removed;
- no clamp in stage 2, and a 20 um clamp in stage 1 (2.87 V and 2.88 V,
  0.19 V).

Cause, read node by node from the startup bench at ss_cold on the extracted
core (commit 45f1210): the main switches took their gates from the
opposite flying node, which carries the whole packet, so while the output
of a stage lies below its input those gates swing too little. VMID stayed
at 0.53 to 0.68 V from 1 to 6 us after enable with VDD at 1.62 V. At 4 us
a high flying node of stage 1 sat at 2.34 V with its PMOS gate at the other
node's low, about 1.0 V, so that PMOS barely conducted towards VMID under
its body bias. The low node, at 1.0 V, had its NMOS gate at the dumped high
node and a source-body bias near 2 V. Both switch pairs of stage 1 starved.

The first version of this note closed on the claim that any p-well rail
above OUT - VDD forward-biases a flying node, because each node dips to
OUT - VDD at a falling plate edge. The run does not show that: the
flying-node valleys of stage 1 sat 1.3 to 1.9 V above the p-well rail (about
-0.9 to -1.1 V) through the whole start-up. The rail was not what limited.
A higher rail was still no way out, for another reason: an ideal p-well
rail at IN - 0.5 V started no faster and forward-biased a junction by 1.0 V
(ccp design review, section 4).

Fix: every main switch takes its gate from one of two small unloaded pairs
on the stage's own plates, GA and GB (IN to IN + VDD) for the NMOS and HA
and HB (OUT - VDD to OUT) for the PMOS, with pins of their own. They carry
only gate capacitance, so they swing nearly a full VDD from the first plate
edge whatever the flying nodes do. With the core extracted and the switches
at their present width, the start-up to 90 % takes 2.72 us at ss_cold,
1.87 us at tt and 1.50 us at ff_hot, VMID stays below VDD for
0.91 us at ss_cold, and the largest junction forward bias from enable to
regulation is 0.21 V (sign-off run of e095a36).

After a long disable the pair nodes sit at a level set by leakage (on the
schematic at tt HA and HB rest 0.4 V above OUT), so in the first half
period one PMOS switch gets about 0.7 VDD of drive. Each pair has set both
levels after one edge of each direction. While the outputs are still low,
VMID moves by up to 0.5 V within a half period, and the 1 um pair PMOS under
its body bias cannot pull its high node back up to VMID in time, so the
gate drive of the stage-1 PMOS against VMID dips to 0.7 VDD in the first
microsecond at ss_cold. Pair devices six times as wide gave the same output
at 1.6 us to within 7 mV, so they stay at 1 um.

10. Efficiency and no-load current read from the cut of the window
------------------------------------------------------------------

The regulate bench took its efficiency over a fixed window, and the output
capacitors (112.5 pF) hold a different charge wherever a window cuts the
skip cycle. At ff_hot, where the ripple is 143 mV, the same run read 38.3 %
over 1.2 to 3.2 us and 44.9 % over 1.5 to 4.5 us. The idle bench had the
same fault with only one burst or none in its window, because a skip
period without load lasts about 5 us. Fix: both benches average from the
start of one burst to the start of a later one, where the output sits
within one cycle's droop of the threshold, and the regulate bench counts
the energy difference that remains as delivered (section 2 of the
simulation settings). Efficiency at ff_hot now reads 38 to 40 %, and the
no-load current at ff_hot 39.5 uA against 37.0 uA.

11. A divider fault stopped the model bench instead of failing a row
---------------------------------------------------------------------

The model fit refused divider ratios that were out of order, so a tap
switch wired to the wrong tap stopped the model bench with an error, which
is not a caught fault. The ratios were also read on the string's own tap
nodes, where a fault in the tap switches does not show. Fix: the stage
bench steps SEL through the codes and reads each ratio at TAP, through its
switch, and the fit carries any ratio between 0 and 1 into the model, whose
closed-loop trim steps at every corner are held to the trim step limits.

12. Trim codes read from the overshoot of a climb
-------------------------------------------------

The trim bench stepped the codes upwards from 3.60 V and took each code's
mean over a fixed 1 us window. With the switches halved, code 0 read
3.717 V against its 3.70 V limit. The output waveform showed why: the deck
started below code 0, the first burst overshot to 3.82 V, and the whole
window of code 0 lay in the one long skip period that followed. A 6.8 us
run at code 0 alone, averaged over whole skip periods as the regulate
bench does, gave 3.690 V, and the fixed windows had read codes 1 and 3
14 and 9 mV high as well. Fix: the deck starts just above code 7 and steps
the codes downwards, so the output decays onto each new threshold and its
first burst starts where every later one does. Each code is averaged from
its first burst start to its last, and a code without a whole skip period
stops the bench. Code 0 then reads 3.690 V and code 7 4.411 V at tt.

13. A bench vector hid the reservoir's mid-plate node
-----------------------------------------------------

The first ccp3 pump run at tt printed 99 V as the largest MIM voltage. The
gate-drive include counts half periods in a vector named half, and ngspice
looks up v(half) as that vector before the node of the same name, so the
MIM measure read the count against VOUT instead of the reservoir's
mid-plate. Fix: the include's counter is named half_cycle, and no vector of
a shared include takes the name of a node of either top cell. The pump
run at ff_hot after the fix read 4.11 V.

14. The widening bench lost the includes of the pump deck
---------------------------------------------------------

The first CI run with the shared measures (commit 88e7bf3) failed the
widening row at ss_cold: ngspice stopped on "Could not find include file
bench/junctions.inc". The widen and model commands run their decks in
their own folders and make the deck's includes absolute, but pump.inc now
includes the stage measures itself, and ngspice looks for a nested include
beside the including file and in the working folder. Fix: the commands'
.spiceinit sets sourcepath to the project's root, and so do the measure
tests (since replaced by a link, section 20).
The widening run at ss_cold then gave -0.277 %, as before.

15. CI over its time budget with ccp3 beside ccp
------------------------------------------------

The same CI run took 29.8 min on 8 cores and 210.8 processor-minutes
against 25 min and 200. Both whole-circuit configurations ran with all
eight cores each, so sixteen ngspice runs shared eight cores, and each ran
slower: the ccp startup deck at ss_cold took 515 s of wall time there
(11 us run), and the 8 us run took 203 s alone, with 201 s of processor
time. ccp alone used 128.3 processor-minutes, as much as the whole CI of
9252e36 (128.0, with other runs beside it) at shorter steps. Fix: make
test gives ccp five cores and ccp3 three, about as their processor time,
and each drawn cell one. The startup decks were also cut
to 8 us (ccp) and 7 us (ccp3), and report a t90 of 1000 us when they do
not regulate, so that the shorter run cannot pass a pump that never
starts. The CI run of bbfea4e then took 24.4 min and 164.8
processor-minutes (ccp 102.1, ccp3 59.1). The CI run of 84727ac, with the
same figures, took 25.0 min and 170.9 processor-minutes, so the reenable
deck, which ccp also reruns for a planted fault at the end of its run,
now steps at most 1 ns as well, from a convergence run.

16. The drawn comparator missed its decisions at 2 mV
-----------------------------------------------------

The first clean draw of ccp_comparator ran its clock track beside only one
of the two cross-coupling tracks of the StrongARM latch. The coupling kicked
that latch node by about 1.8 mV at TAP, so at tt and ff_hot CMP never went
low with TAP 2 mV above VREF and the decision row was not measured. Fix:
both cross-coupling tracks run between VSS shield tracks, with the clock
outside them. sa_a and sa_b then load at 8.78 and 8.79 fF, sa_da and sa_db
at 4.49 fF each, and the comparator bench on the extracted cell makes all
six decisions at every corner (5.6 ns at ss_cold).

17. The stacked reservoir shorted its mid-plate
-----------------------------------------------

In ccp3_cout a cap_mim_m3_2 unit sits exactly over each cap_mim_m3_1 unit.
The generator's lower unit brings its bottom plate up to a metal 4 contact
beside the capacitor, which lies 1.16 um from the upper capacitor (Magic's
cap2m.11 asks for 1.34 um) and under the upper unit's metal 4 plate, which
is MID, so MID would have been shorted to VSS. Fix: the layout script
erases that contact and its metal 3 from the lower unit, and reaches VSS
through the metal 3 strap of each column.

18. A tap-switch fault in the schematic no longer reached the pump
------------------------------------------------------------------

With the divider drawn, the whole-circuit benches simulate the extracted
divider, which holds the tap selector as drawn. The planted fault that
wires the code 5 switch to tap 4 changed only netlist/ccp_tapsel.spice, so
it would have moved no figure. Fix: the fault now makes the same slip in
the schematic and in the layout, as a copied slice would, so LVS still
matches and the model's trim row must catch it.

19. CI over its time budget with every block extracted
------------------------------------------------------

The first CI run with the divider, comparator and reservoirs drawn (commit
bc0d86d) took 31.9 min on 8 cores and 205.3 processor-minutes against 25
min and 200. Every whole-circuit run was slower under load: the regulate
runs took 150 to 180 s against 76 to 109 s in the CI run of cdfe54b, and
ccp3's trim run 14 min against 10 min. Eight copies of the regulate deck at once ran
87 to 95 s against 66 to 78 s for the previous circuit, because the
extracted comparator adds timepoints and the extracted divider's coupling
capacitors make each step dearer (simulation settings, section 4). Fix:
every configuration solves with KLU, which ran the eight copies in 69 to
74 s with the same figures. The next CI run took 20.8 min and 144.5
processor-minutes.

20. The widening bench failed in a clone with a capital in its path
-------------------------------------------------------------------

The same CI run failed the widening row: "Could not find include file
bench/junctions.inc". The clone sat in /tmp/ci14.ozIj, and ngspice
lowercases the directories that .spiceinit sets as its sourcepath, so it
looked in /tmp/ci14.ozij. The earlier CI runs had lowercase paths, and the
signoff command's own runs are not affected. Fix: the command benches and
the measure tests run each deck beside a link named bench to the
project's benches, and .spiceinit no longer sets a sourcepath. The
widening bench then ran in /tmp/MixCase.Ab (-0.281 % at ss_cold).
