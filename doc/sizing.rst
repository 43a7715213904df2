=====================================
ccp switch sizing
=====================================

1. Method
=========

Each stage switch is sized by the time-response method of the switch-sizing
paper (Marek, Hospodka and Subrt, "Guidelines on the Switch Transistors
Sizing Using the Symbolic Description for the Cross-Coupled Charge Pump",
Radioengineering, 2017, section 4, equation (31)):

    W = 2 k C (VSP - V2) / (T ISR)

C is the 9.75 pF flying capacitor, T the 100 ns clock period, V2 the rail the
switch reaches when it conducts forward, and VSP the switching point of the
stage inverter between V2 = VDD and V1 = 2 VDD. ISR is the drain current per
um at VGS = V1 - V2 = VDD and VSB = 0, because both wells are isolated and
follow the flying nodes. For the PMOS, VSP - V2 becomes V1 - VSP.

k is fitted from the stage time-response run of ``make sizing``
(``bench/sizing.sp``). One stage is clocked at 10 MHz with 0.7 ns plate
edges into an output rail 0.3 V under 2 VDD, at seven switch widths from
0.35 to 2.8 times the chosen one, with the PMOS to NMOS ratio kept. The width
that delivers the most current fixes k through equation (31), and the same k
then gives the PMOS width.

2. Recorded run
===============

The table gives the schematic run of ``make sizing`` at tt (1.8 V, 27 C).

=======================  ===========================
Quantity                 Value
=======================  ===========================
ISR, NMOS                91.6 A/m
ISR, PMOS                29.7 A/m
VSP                      2.633 V
Width of most current    6.3 um NMOS, 22.5 um PMOS
Current there            55.6 uA
k (fitted)               3.55
W from (31), NMOS        6.3 um
W from (31), PMOS        22.6 um
=======================  ===========================

The delivered current is flat near the optimum (47.9 uA at 0.35 times,
55.6 uA at 1 time, 50.8 uA at 2.8 times the chosen width), so the fit is
coarse by the step of the sweep. Both stages use the same widths, because
with isolated wells each stage's switches see the same VGS and VSB.

An earlier fit with 6.5 pF flying capacitors gave the same k (3.54) and
widths of 4.2 um and 15.0 um. The capacitors were raised to 9.75 pF for the
start-up time at ss_cold (see the design failures), and the widths follow
C in equation (31).

With the stage drawn, the widen bench (every main switch of both stages
twice as wide, open loop at 20 uA and ss_cold) was run on the extracted
stage by ``signoff sim signoff/ccp.toml widen`` at commit fbf8a57. The open-loop
output was 4.5828 V with the chosen widths and 4.5622 V with them doubled, a
drop of 0.45 %, so the chosen widths still sit on the open-loop maximum
within the 2 % of the widening row. The well rails hold the NMOS sources at
a source-body bias of about the stage drop, not at zero as assumed in the
fit above. ``make sizing`` itself was not rerun, because its bench uses its
own stage model and not the drawn cell.
