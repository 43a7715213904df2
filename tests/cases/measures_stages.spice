* measures test stages: ideal sources on the nodes of ccp_stage
* ==============================================================================
* measures_stages.spice  Stand-in stages for the measure tests
* ==============================================================================
* Every node that the measures read is an ideal source to the stage's ground.
* The _nohb variants lack node HB.

* ------------------------------------------------------------------------------
* Junction stage
* ------------------------------------------------------------------------------
* With IN at 1.8 V and OUT at 3.6 V, the wells sit 0.3 V outside the ports
* and every other node at 2.7 V. The largest forward bias is then -0.3 V, the
* largest gate voltage 1.8 V (clamp) and the largest junction voltage 3.9 V
* (deep n-well). FA dips at 20 ns, GA peaks at 40 ns and NW peaks at 60 ns,
* each for 1 ns.
.subckt measures_junctions gnd fa_low=2.7 ga_high=2.7 nw_high=3.9
VFA  fa  gnd PWL(0 2.7 20n 2.7 20.5n {fa_low} 21.5n {fa_low} 22n 2.7)
VFB  fb  gnd 2.7
VRA  ra  gnd 2.7
VRB  rb  gnd 2.7
VQA  qa  gnd 2.7
VQB  qb  gnd 2.7
VGA  ga  gnd PWL(0 2.7 40n 2.7 40.5n {ga_high} 41.5n {ga_high} 42n 2.7)
VGB  gb  gnd 2.7
VHA  ha  gnd 2.7
VHB  hb  gnd 2.7
VPW  pw  gnd 1.5
VNW  nw  gnd PWL(0 3.9 60n 3.9 60.5n {nw_high} 61.5n {nw_high} 62n 3.9)
.ends

.subckt measures_junctions_nohb gnd fa_low=2.7 ga_high=2.7 nw_high=3.9
VFA  fa  gnd PWL(0 2.7 20n 2.7 20.5n {fa_low} 21.5n {fa_low} 22n 2.7)
VFB  fb  gnd 2.7
VRA  ra  gnd 2.7
VRB  rb  gnd 2.7
VQA  qa  gnd 2.7
VQB  qb  gnd 2.7
VGA  ga  gnd PWL(0 2.7 40n 2.7 40.5n {ga_high} 41.5n {ga_high} 42n 2.7)
VGB  gb  gnd 2.7
VHA  ha  gnd 2.7
VPW  pw  gnd 1.5
VNW  nw  gnd PWL(0 3.9 60n 3.9 60.5n {nw_high} 61.5n {nw_high} 62n 3.9)
.ends

* ------------------------------------------------------------------------------
* Swing stage
* ------------------------------------------------------------------------------
* The plate steps 1.8 V at every CLK edge (10 ns + k 50 ns). Each pair node
* moves by its own swing at the same edges, GA and HA with the plate and GB
* and HB against it. The last 0.5 V of every pair step settles slowly, from 5
* to 40 ns after the edge, so a window that ends early or starts late reads
* less than the whole swing.
.subckt measures_swing plate gnd ga_swing=1.62 gb_swing=1.62 ha_swing=1.62 hb_swing=1.62
VPL  plate gnd PULSE(0 1.8 10n 0.5n 0.5n 49.5n 100n)
VGA  gaf gnd PULSE(1.8 {1.3 + ga_swing} 10n 0.5n 0.5n 49.5n 100n)
VGAS ga  gaf PULSE(0 0.5 15n 35n 35n 15n 100n)
VGB  gbf gnd PULSE({1.3 + gb_swing} 1.8 10n 0.5n 0.5n 49.5n 100n)
VGBS gb  gbf PULSE(0.5 0 15n 35n 35n 15n 100n)
VHA  haf gnd PULSE({3.6 - ha_swing} 3.1 10n 0.5n 0.5n 49.5n 100n)
VHAS ha  haf PULSE(0 0.5 15n 35n 35n 15n 100n)
VHB  hbf gnd PULSE(3.1 {3.6 - hb_swing} 10n 0.5n 0.5n 49.5n 100n)
VHBS hb  hbf PULSE(0.5 0 15n 35n 35n 15n 100n)
VFA  fa  gnd 2.7
VFB  fb  gnd 2.7
VRA  ra  gnd 2.7
VRB  rb  gnd 2.7
VQA  qa  gnd 2.7
VQB  qb  gnd 2.7
VPW  pw  gnd 1.5
VNW  nw  gnd 3.9
.ends

.subckt measures_swing_nohb plate gnd ga_swing=1.62 gb_swing=1.62 ha_swing=1.62 hb_swing=1.62
VPL  plate gnd PULSE(0 1.8 10n 0.5n 0.5n 49.5n 100n)
VGA  gaf gnd PULSE(1.8 {1.3 + ga_swing} 10n 0.5n 0.5n 49.5n 100n)
VGAS ga  gaf PULSE(0 0.5 15n 35n 35n 15n 100n)
VGB  gbf gnd PULSE({1.3 + gb_swing} 1.8 10n 0.5n 0.5n 49.5n 100n)
VGBS gb  gbf PULSE(0.5 0 15n 35n 35n 15n 100n)
VHA  haf gnd PULSE({3.6 - ha_swing} 3.1 10n 0.5n 0.5n 49.5n 100n)
VHAS ha  haf PULSE(0 0.5 15n 35n 35n 15n 100n)
VFA  fa  gnd 2.7
VFB  fb  gnd 2.7
VRA  ra  gnd 2.7
VRB  rb  gnd 2.7
VQA  qa  gnd 2.7
VQB  qb  gnd 2.7
VPW  pw  gnd 1.5
VNW  nw  gnd 3.9
.ends

* ------------------------------------------------------------------------------
* Drive stage
* ------------------------------------------------------------------------------
* GA and HA are driven while the A plate is high, GB and HB while it is low,
* each to its own swing from the stage's IN (base) or OUT (top). A gate
* starts to move 3 ns after its CLK edge and settles 24 ns after it, so any
* read before the settled part of the half period gives less drive.
.subckt measures_drive gnd base=1.8 top=3.6 ga_swing=1.62 gb_swing=1.62 ha_swing=1.62 hb_swing=1.62
VGA  ga  gnd PULSE({base} {base + ga_swing} 13n 21n 0.5n 26n 100n)
VGB  gb  gnd PULSE({base} {base + gb_swing} 63n 21n 0.5n 26n 100n)
VHA  ha  gnd PULSE({top} {top - ha_swing} 13n 21n 0.5n 26n 100n)
VHB  hb  gnd PULSE({top} {top - hb_swing} 63n 21n 0.5n 26n 100n)
VFA  fa  gnd {base + 0.9}
VFB  fb  gnd {base + 0.9}
VRA  ra  gnd {base + 0.9}
VRB  rb  gnd {base + 0.9}
VQA  qa  gnd {base + 0.9}
VQB  qb  gnd {base + 0.9}
VPW  pw  gnd {base - 0.3}
VNW  nw  gnd {top + 0.3}
.ends

.subckt measures_drive_nohb gnd base=1.8 top=3.6 ga_swing=1.62 gb_swing=1.62 ha_swing=1.62 hb_swing=1.62
VGA  ga  gnd PULSE({base} {base + ga_swing} 13n 21n 0.5n 26n 100n)
VGB  gb  gnd PULSE({base} {base + gb_swing} 63n 21n 0.5n 26n 100n)
VHA  ha  gnd PULSE({top} {top - ha_swing} 13n 21n 0.5n 26n 100n)
VFA  fa  gnd {base + 0.9}
VFB  fb  gnd {base + 0.9}
VRA  ra  gnd {base + 0.9}
VRB  rb  gnd {base + 0.9}
VQA  qa  gnd {base + 0.9}
VQB  qb  gnd {base + 0.9}
VPW  pw  gnd {base - 0.3}
VNW  nw  gnd {top + 0.3}
.ends

* ------------------------------------------------------------------------------
* MIM stage
* ------------------------------------------------------------------------------
* Every capacitor node sits at 2.0 V and the plates at 1.0 V, so each MIM sees
* 1.0 V. FA rises to fa_high at 20 ns and HB falls to hb_low at 40 ns, each
* for 1 ns. The _norx variant lacks node RX.
.subckt measures_mim gnd fa_high=2.0 hb_low=2.0
VFA  fa  gnd PWL(0 2.0 20n 2.0 20.5n {fa_high} 21.5n {fa_high} 22n 2.0)
VFB  fb  gnd 2.0
VGA  ga  gnd 2.0
VGB  gb  gnd 2.0
VHA  ha  gnd 2.0
VHB  hb  gnd PWL(0 2.0 40n 2.0 40.5n {hb_low} 41.5n {hb_low} 42n 2.0)
VRA  ra  gnd 2.0
VRB  rb  gnd 2.0
VQA  qa  gnd 2.0
VQB  qb  gnd 2.0
VRX  rx  gnd 1.0
VRY  ry  gnd 1.0
VRXB rxb gnd 1.0
VRYB ryb gnd 1.0
.ends

.subckt measures_mim_norx gnd
VFA  fa  gnd 2.0
VFB  fb  gnd 2.0
VGA  ga  gnd 2.0
VGB  gb  gnd 2.0
VHA  ha  gnd 2.0
VHB  hb  gnd 2.0
VRA  ra  gnd 2.0
VRB  rb  gnd 2.0
VQA  qa  gnd 2.0
VQB  qb  gnd 2.0
VRY  ry  gnd 1.0
VRXB rxb gnd 1.0
VRYB ryb gnd 1.0
.ends
