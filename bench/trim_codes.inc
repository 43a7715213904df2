* ==============================================================================
* trim_codes.inc  Enable and the eight trim codes, stepped down
* ==============================================================================
* Codes 7 down to 0: code 7 for 2.6 us, each later one for 2.2 us. Stepped
* down, the output decays onto each new threshold, so the first burst of a
* code starts where every later one does, with no overshoot from a climb.
* The bits change while CLK is low.
VEN  ENS  0 pulse(0 {vdd} 260n 1n 1n 1 2)
VT0  T0S  0 pwl(0 {vdd} 2.6u {vdd} 2.601u 0 4.8u 0 4.801u {vdd} 7.0u {vdd} 7.001u 0 9.2u 0 9.201u {vdd} 11.4u {vdd} 11.401u 0 13.6u 0 13.601u {vdd} 15.8u {vdd} 15.801u 0)
VT1  T1S  0 pwl(0 {vdd} 4.8u {vdd} 4.801u 0 9.2u 0 9.201u {vdd} 13.6u {vdd} 13.601u 0)
VT2  T2S  0 pwl(0 {vdd} 9.2u {vdd} 9.201u 0)
