=====================================
ccp design review
=====================================

The plan was reviewed by working concrete cases through it (headroom, range,
start-up and timing at the worst corner, with real loads). Nothing was
simulated in the review itself. The table keeps each finding, its severity,
what the design does about it, and the run that covers it. Figures named
here come from the schematic runs of the sign-off configuration.

1. Findings on the plan
=======================

The findings below were worked on the first plan and fixed in it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Each skip-mode packet lifts a flying node 0.7 V (tt) to 1.3 V (ff_hot)
       past its well, and the first edges after a long disable drive nodes
       below their wells. The junctions forward-bias and inject into the
       substrate.
     - serious
     - Dynamic well bias in both stages: n-well and deep n-well follow the
       higher flying node, p-well the lower, through cross-coupled bulk
       switches. Still 0.6 to 0.7 V at tt in regulation, so open.
     - rows junction_regulate, junction_startup, junction_pump
   * - R2
     - With its body at VSS, the stage 1 NMOS has a threshold near its gate
       drive at ss_cold, and the open-loop output falls under 3.88 V.
     - serious
     - Stage 1 NMOS also sits in an isolated p-well over deep n-well.
     - pump bench vout_open at ss_cold; row regulation
   * - R3
     - Taking the reverse current at VSB = V2 makes equation (31) give
       switches ten to a hundred times too wide.
     - serious
     - The reverse current is taken per um at VSB = 0, the bias of the
       isolated wells.
     - make sizing; row widening
   * - R4
     - Overlaps of 0.5 to 1 ns with slow edges put 12 to 30 % reverse charge
       through the NMOS pairs, and a gap puts it through the PMOS pairs.
     - serious
     - Four matched plate drivers, 0.5 to 1 ns edges, crossings within 0.2 ns
       with the overlap on the high side.
     - rows reverse_charge, plate_crossing, plate_edge_fast, plate_edge_slow
   * - R5
     - A decision at a rising edge reaches VOUT only after the next sample,
       so every burst is four packets and ripple at ff_hot reaches 176 to
       240 mV.
     - serious
     - PUMP_EN latch transparent while CLK is high and a gating switch on the
       inverted clock, so a decision drives the falling edge 50 ns later. Tap
       time constant 30 ns at most through a compensated divider.
     - rows ripple, tap_time_constant
   * - R6
     - The headroom budget ignored low MIM capacitance, the divider current
       and top-plate parasitics, leaving nothing for switch loss at ss_cold.
     - serious
     - 6.5 pF a branch in the plan, 9.75 pF in the design after the
       start-up time at ss_cold failed; budget redone at low capacitance.
     - pump bench vout_open at ss_cold
   * - R7
     - The loop mean sits above its threshold, most at code 0, so code 0
       misses 3.70 V at tt.
     - serious
     - Taps placed for the mean output with 15 mV margin at both ends.
     - rows trim_low, trim_high
   * - R8
     - Eight codes in one deck and all whole-circuit runs approach the CI
       time limit on two cores.
     - serious
     - Whole-circuit decks start near regulation and measure fixed windows,
       trim steps its code in one transient.
     - CI time printed by the CI script
   * - R9
     - CMP polarity was stated both ways, and logic built on the wrong one
       never starts or pumps open loop.
     - minor
     - One statement: CMP is high while TAP is below VREF.
     - startup bench; planted fault comparator_inputs_swapped
   * - R10
     - Power-up with EN already high leaves the controller unreset.
     - minor
     - EN must be low for two clocks after VDD is valid. The tap register is
       loaded by the clock in that time.
     - Icarus test of ccp_ctrl
   * - R11
     - Codes 6 and 7 may not regulate at ss_cold with low MIM capacitance.
     - minor
     - The datasheet gives the usable codes per corner from the model.
     - not built (model)
   * - R12
     - The sizing paper's condition (1) fails at ss_cold, so its k does not
       apply there.
     - minor
     - k is fitted at tt by simulation; ss_cold is judged by the widening and
       reverse-charge rows.
     - make sizing; row widening
   * - R13
     - Open-loop benches at ff_hot push VOUT toward 5.5 to 5.9 V.
     - minor
     - The pump bench prints the largest gate and junction voltage of every stage MOS.
     - rows device_gate, device_junction

2. Cases from the second review
===============================

These cases were found later by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - With the tap mux cleared while disabled, TAP floats at its old value
       while VOUT decays, and a re-enable compares a stale tap.
     - serious
     - The tap register is loaded by every clock and never cleared, so the
       selected tap stays connected while EN is low.
     - rows reenable_first_pump and reenable_recovered (3 us disable,
       output down to 3.47 V, first pump 111 ns after an EN rise 10 ns
       before a rising CLK edge at tt); planted fault
       tap_cleared_while_disabled (311 ns); Icarus test of ccp_ctrl
   * - S2
     - During the high-phase overlap both bulk NMOS conduct and lift the
       p-well above the stage input, forward-biasing the NMOS source
       junction, which a drain-only check misses.
     - serious
     - The junction rows include source, drain and well-to-well junctions of
       both stages.
     - rows junction_regulate, junction_startup, junction_pump
   * - S3
     - A pump that cannot hold 20 uA at ss_cold still averages above 3.88 V
       over a window that starts at 4.00 V.
     - serious
     - The regulate bench starts at 3.90 V and measures after 1.5 us. A pump
       that cannot hold the load pumps every cycle, so the share of cycles
       pumped must stay under 90 %. The startup bench reports a miss when
       the output has not reached regulation by the end of the run.
     - rows regulation, regulate_headroom, startup, startup_regulating
   * - S4
     - The non-overlap generator and gating switch are never drawn, though
       they set the dead time and so the plate crossings.
     - serious
     - ccp_clkgen is drawn with a symmetric NOR latch and mirrored P1 and P2
       routes, and simulated extracted in every whole-circuit bench.
     - row clkgen_dead_time of its own configuration (LVS match, zero DRC)

3. Cases from the third review
==============================

These cases were found by a review of the first whole circuit on the
schematic, with the figures it gave.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R14
     - Wells that follow the flying nodes through bulk switches lag a
       skip-mode packet by about 2 ns, so the nodes forward-bias their wells
       by 0.55 to 0.92 V in regulation and 1.31 V at the first edge.
     - serious
     - Each well is held where the nodes will go: the n-well on a rail at
       IN + VDD and the p-well on a rail at OUT - VDD, from two unloaded
       replica doublers that run with CLK, EN or not. A NOR latch gives the
       replicas phases that never overlap (ccp design failures, section 6).
     - rows junction_regulate, junction_startup, junction_pump at every
       corner
   * - R15
     - The plate drivers were sized for the whole MIM, which the stage never
       presents, and gave 46 to 62 ps edges and 38 mA supply peaks.
     - serious
     - Output PMOS cut from 192 to 24 um. Edges, crossings and the peak
       supply current are measured on the stage's own plates in the pump
       bench, and the whole-circuit benches take VDD and VSS through 1 nH
       and 0.5 ohm each. The lower edge bound of 0.5 ns is not met, because
       slower edges cost reverse charge (ccp design failures, section 7).
     - rows plate_crossing, plate_edge_slow, plate_edge_fast (open),
       reverse_charge; ipeak_ma of the pump and regulate benches
   * - R16
     - Efficiency was 21 % at ff_hot and the no-load current about 100 uA,
       mostly leakage of the large drivers at 125 C.
     - serious
     - Smaller drivers (R15). The idle bench runs at every corner.
     - row iq_noload_corners; efficiency_pct of the regulate bench at every
       corner
   * - R17
     - At start-up stage 2 dragged VMID to 0.09 V, and the startup bench
       started from typed-in node voltages.
     - serious
     - A diode-connected g5v0d10v5 NMOS clamp from IN to OUT in each stage,
       placed in the substrate so that the p-well rail cannot take its
       drive. The startup bench starts from the operating point with EN low
       and holds EN low for five clocks. The rails still cost the NMOS
       switches gate drive while the outputs are low, and start-up at
       ss_cold misses its row (ccp design failures, section 9).
     - rows junction_startup, startup (open at ss_cold); vmid_min of the
       startup bench
   * - R18
     - CI took 31 minutes on 8 cores, mostly from a 0.1 ns maximum step and
       938 divider units.
     - serious
     - Each whole-circuit deck takes its maximum step from a convergence run
       (ccp simulation settings), saves only the nodes it measures, and the
       divider is built of long units away from the taps (146 kit
       resistors in place of 938). The long units sped up the divider bench
       by a third but left a regulate run unchanged.
     - CI time printed by .ci/run
   * - R19
     - Trim steps ran from 84 to 129 mV at tt.
     - minor
     - The steps were measured again on the present stage and drivers.
     - rows trim_step_min, trim_step_max
   * - R20
     - EN falling mid-phase cleared PUMP_EN at once and cut a packet short.
       Comparator kickback had no row, and the offset ramp resolves 1 mV.
     - minor
     - EN low clears the first synchroniser stage at once and reaches
       PUMP_EN at the next rising clock edge, where both phases are at rest.
       The comparator bench prints kickback_mv. The offset ramp is unchanged
       at 1 mV a cycle.
     - Icarus test of ccp_ctrl (RTL and mapped netlist); row ctrl_checks

4. Cases from the review of start-up and reverse charge
=======================================================

These cases were found by reading the start-up at ss_cold node by node on
the extracted core, and by what-if copies of the stage on the schematic
(startup bench at three corners, pump bench at ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R21
     - Start-up at ss_cold never regulated (2.9 V 10.4 us after enable).
       The switch gates came from the opposite flying node, which carries
       the packet, so while a stage's output lay below its input both of its
       switch pairs starved and VMID stayed near 0.6 V for 5 us. The p-well
       rail was not the limit: the flying-node valleys sat 1.3 to 1.9 V
       above it.
     - serious
     - Gate-drive pairs in ccp_stage: GA and GB (IN to IN + VDD) drive the
       NMOS switches, HA and HB (OUT - VDD to OUT) the PMOS switches, each
       from a MIM on the stage's own plate (ccp design failures, section 9).
     - rows startup, startup_regulating, gate_swing and vmid_below_vdd at
       every corner; make crossings (ccp range crossings)
   * - R22
     - Reverse charge at ff_hot rose from 3.1 % to 8.3 % on the schematic
       and extracted alike, 17 % under the 10 % row, and the 5 % stretch
       row was missed.
     - serious
     - The cause was found and recorded (ccp switch sizing, section 5):
       slower plate edges after the drivers were cut, and a gap at the
       plate crossing. The width is chosen on reverse charge as well as
       output by a sweep on the extracted stage, which halved both switches.
       The gate-pair timing, a second lever, was not needed.
     - make widths (ccp switch sizing, sections 3 and 4); rows
       reverse_charge, reverse_charge_stretch, reverse_mismatch
   * - R25
     - 0.25 pF on HA and HB gives 0.82 to 0.86 VDD of swing against the
       22.5 um PMOS gate.
     - minor
     - 0.77 pF on HA and HB and 0.5 pF on GA and GB, sized for switches
       twice the chosen width.
     - rows gate_swing (startup bench, from the first plate edge) and
       gate_drive (pump bench); swing_min_pct of the stage bench
   * - R26
     - With pair-driven gates no inverter sets VSP, and ISR at a full VDD
       overstates the drive.
     - minor
     - VSP read as the gate level at which a switch stops conducting
       forward, ISR at the pairs' own swing and well bias, k fitted again
       (3.80 against 3.55).
     - make sizing (ccp switch sizing, section 2)
   * - R28
     - The device check left out the start-up clamp's body (VSS), and
       judged gate oxide and drain junction by one limit.
     - minor
     - Every terminal of every 5 V device of both stages, gate-drive pairs
       and clamp included. Gate against drain, source and body is held to
       5.5 V, drain and source against body and each other, and the deep
       n-well against the substrate, to 10.5 V.
     - rows device_gate, device_gate_startup, device_junction
   * - R29
     - Pair currents drawn through the replica pins would make the pump
       bench's well charge no longer the wells' own.
     - minor
     - The pairs take IN and OUT on pins of their own, ING and OUTG.
     - well_pct of the pump bench

5. Cases of the three-stage mode
================================

These cases were found by a review of the plan for ccp3 before it was
built. Each is covered by a row of ``signoff/ccp3.toml`` or by a run that
CI makes, with the figures of the CI run of commit bbfea4e.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R23
     - At code 7 with ripple, the fast corner and mismatch the output
       peaks near 5.46 V against the 5.5 V of the load switch's gate oxide,
       which sees the whole of VOUT at turn-on. A reservoir on VDD would lift
       VOUT 0.2 V on a 0.36 V supply step, which the skip loop cannot pull
       down. The first code table was not consistent with 5.0 V at code 3.
     - serious
     - Codes span 4.76 to 5.32 V in about 80 mV steps with code 3 at 5.0 V
       (ccp3_divider, 1306 fine units). ccp3_cout is a series pair to VSS,
       cap_mim_m3_1 under cap_mim_m3_2, 125 pF each, with the shared plate
       held by the string at half of VOUT.
     - rows peak_code7 (5.411 V at ff_hot), mim_regulate (4.041 V at
       ff_hot), trim_low, trim_high, trim_step_min, trim_step_max
   * - R24
     - ccp3 as first planned would add 29 transistor runs to ccp's 52 and
       push CI past 25 minutes on 8 cores.
     - serious
     - ccp3 runs the reduced set: regulate at three corners, three
       mismatch samples at ss_cold and ff_hot and code 7 at ff_hot,
       startup at three corners, trim and idle at tt, pump at ff_hot,
       model at three corners. The trim table over corners and supply
       comes from the model (ccp pump model, section 7). The regulate,
       startup, idle and trim decks of both top cells step at most 1 ns,
       from convergence runs (ccp simulation settings, section 1), and
       make test gives ccp five cores and ccp3 three (ccp design
       failures, section 15).
     - ``.ci/run`` prints wall and processor time by configuration: 24.4
       min and 164.8 processor-minutes in the CI run
   * - R27
     - In regulation V2 sits near (VDD + 2 VOUT)/3, 3.9 to 4.3 V, not 3.3
       to 3.9 V as first written.
     - minor
     - Text corrected. No flying capacitor sees more than V2.
     - row mim_regulate; v2_mean of the regulate bench (3.86 to 3.95 V)
   * - R28
     - Open loop at 20 uA and ff_hot ccp3 would reach 7.5 V and V2 5.7 V,
       so its reverse and model rows would be read outside the MIM model's
       range and every rating.
     - minor
     - The pump and model benches of ccp3 run at a corner load
       (iload_open: 112, 65 and 165 uA at tt, ss_cold and ff_hot) that
       holds VOUT near 5.3 V. The device check of ccp holds every terminal
       of every stage device (section 4), and ccp3 shares it.
     - rows open_loop_level, reverse_charge, device_gate, device_junction
       (pump bench at ff_hot), model_match at every corner
