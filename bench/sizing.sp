* ccp switch sizing: time-response constant k of the kit's 5 V switches
* ==============================================================================
* sizing.sp  Fit of k in W = 2 k C (VSP - V2) / (T ISR)
* ==============================================================================

.param vlow={vdd}
.param vhigh={2*vdd}

* ------------------------------------------------------------------------------
* Unit switches at the reverse-current bias
* ------------------------------------------------------------------------------
* 1 um devices, body at source (isolated wells), VGS = V1 - V2 = VDD
XNU DN GN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPU DP GP 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
VGN GN 0 {vdd}
VGP GP 0 {-vdd}
VDN DN 0 0.9
VDP DP 0 -0.9

* ------------------------------------------------------------------------------
* Stage inverter for the switching point
* ------------------------------------------------------------------------------
XNI SPO SPI LOW  LOW  sky130_fd_pr__nfet_g5v0d10v5 w=6.3 l=0.5 as=1.83 ad=1.83 ps=13.18 pd=13.18
XPI SPO SPI HIGH HIGH sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=0.5 as=6.53 ad=6.53 ps=45.58 pd=45.58
VLOW  LOW  0 {vlow}
VHIGH HIGH 0 {vhigh}
* quasi-static sweep of the input across both rails
VSPI  SPI  0 pwl(0 {vdd} 1u {2*vdd})

* ------------------------------------------------------------------------------
* Stage with scaled switches, plates driven with 0.7 ns edges
* ------------------------------------------------------------------------------
.subckt sizing_stage IN OUT CKA CKB wscale=1
XCA FA CKA sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
XCB FB CKB sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
XMNA FA FB IN  IN  sky130_fd_pr__nfet_g5v0d10v5 w={6.3*wscale} l=0.5 as={1.83*wscale} ad={1.83*wscale} ps={12.6*wscale+0.58} pd={12.6*wscale+0.58}
XMNB FB FA IN  IN  sky130_fd_pr__nfet_g5v0d10v5 w={6.3*wscale} l=0.5 as={1.83*wscale} ad={1.83*wscale} ps={12.6*wscale+0.58} pd={12.6*wscale+0.58}
XMPA FA FB OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w={22.5*wscale} l=0.5 as={6.53*wscale} ad={6.53*wscale} ps={45*wscale+0.58} pd={45*wscale+0.58}
XMPB FB FA OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w={22.5*wscale} l=0.5 as={6.53*wscale} ad={6.53*wscale} ps={45*wscale+0.58} pd={45*wscale+0.58}
.ends sizing_stage

VSIN  SIN  0 {vdd}
* one stage a width, each output rail 0.3 V under an ideal doubler
XST0 SIN SOUT0 PA PB sizing_stage wscale=0.35
VSOUT0 SOUT0 0 {2*vdd-0.3}
XST1 SIN SOUT1 PA PB sizing_stage wscale=0.5
VSOUT1 SOUT1 0 {2*vdd-0.3}
XST2 SIN SOUT2 PA PB sizing_stage wscale=0.7
VSOUT2 SOUT2 0 {2*vdd-0.3}
XST3 SIN SOUT3 PA PB sizing_stage wscale=1
VSOUT3 SOUT3 0 {2*vdd-0.3}
XST4 SIN SOUT4 PA PB sizing_stage wscale=1.4
VSOUT4 SOUT4 0 {2*vdd-0.3}
XST5 SIN SOUT5 PA PB sizing_stage wscale=2
VSOUT5 SOUT5 0 {2*vdd-0.3}
XST6 SIN SOUT6 PA PB sizing_stage wscale=2.8
VSOUT6 SOUT6 0 {2*vdd-0.3}
VPA PA 0 pulse(0 {vdd} 0 0.7n 0.7n 49.3n 100n)
VPB PB 0 pulse({vdd} 0 0 0.7n 0.7n 49.3n 100n)

.control
tran 0.05n 1u

* reverse current per um
meas tran idn avg i(VDN) from=0.9u to=1u
meas tran idp avg i(VDP) from=0.9u to=1u
let isr_n_a_per_m = -idn/1e-6
let isr_p_a_per_m = idp/1e-6

* switching point of the stage inverter between V2 = VDD and V1 = 2 VDD
let balance = v(SPO) - v(SPI)
meas tran tsp when balance=0
meas tran vsp_v find v(SPI) at=tsp

* charge the stage delivers at T/2 against switch width
let scales = vector(7)
let delivered = vector(7)
let scales[0] = 0.35
meas tran iout avg i(VSOUT0) from=0.5u to=1u
let delivered[0] = iout
let scales[1] = 0.5
meas tran iout avg i(VSOUT1) from=0.5u to=1u
let delivered[1] = iout
let scales[2] = 0.7
meas tran iout avg i(VSOUT2) from=0.5u to=1u
let delivered[2] = iout
let scales[3] = 1
meas tran iout avg i(VSOUT3) from=0.5u to=1u
let delivered[3] = iout
let scales[4] = 1.4
meas tran iout avg i(VSOUT4) from=0.5u to=1u
let delivered[4] = iout
let scales[5] = 2
meas tran iout avg i(VSOUT5) from=0.5u to=1u
let delivered[5] = iout
let scales[6] = 2.8
meas tran iout avg i(VSOUT6) from=0.5u to=1u
let delivered[6] = iout
let best = vecmax(delivered)
let best_scale = 0
foreach index 0 1 2 3 4 5 6
  if delivered[$index] = best
    let best_scale = scales[$index]
  end
end

* fitted k and the widths of equation (31)
meas tran v2 avg v(SIN) from=0.9u to=1u
let period = 100e-9
let cfly = 9.75e-12
let w_opt_um = 6.3*best_scale
let k_fit = w_opt_um*1e-6*period*isr_n_a_per_m/(2*cfly*(vsp_v - v2))
let w31_n_um = 1e6*2*k_fit*cfly*(vsp_v - v2)/(period*isr_n_a_per_m)
let w31_p_um = 1e6*2*k_fit*cfly*(2*v2 - vsp_v)/(period*isr_p_a_per_m)
let i_best_ua = 1e6*best

print isr_n_a_per_m
print isr_p_a_per_m
print vsp_v
print i_best_ua
print w_opt_um
print k_fit
print w31_n_um
print w31_p_um
.endc
.end
