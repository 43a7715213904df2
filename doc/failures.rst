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

The regulate bench at tt shows the n-well 0.6 to 0.7 V below the rising
flying node and the p-well up to 0.56 V above the falling one, at each packet
in skip mode (limit 0.4 V). Each packet lifts a node past the stage output,
and the cross-coupled bulk switches only start to conduct once the opposite
node has moved, so the well follows late. Two wider pairs of bulk switches
were tried in the same bench at tt, with the peak taken from the first edges
after enable: 4/8 um gave 0.87 V and 10/20 um gave 1.04 V, against 1.09 V
for 2/4 um, so width alone does not close it. Open: the row stands in the
pending list with its figure.
