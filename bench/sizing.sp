* ccp switch sizing: time-response constant k with pair-driven switch gates
* ==============================================================================
* sizing.sp  Fit of k in W = 2 k C (VSP - V2) / (T ISR)
* ==============================================================================

.csparam vsupply={vdd}
.param dead=0.1n tedge=0.2n tphase=11n

* ------------------------------------------------------------------------------
* Stage with its gate-drive pairs, driven as stage 1 of the pump
* ------------------------------------------------------------------------------
* Plates, phases and load as in the stage bench. The run gives the swing of
* the pair nodes and the source-body bias that the well rails leave.
VSUP  vdd  0 {vdd}
VCLKS clks 0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
XBC   clks 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
VP1S  p1s  0 PULSE({vdd} 0 {tphase} {tedge} {tedge} {50n + dead - tedge} 100n)
VP2S  p2s  0 PULSE(0 {vdd} {tphase + dead} {tedge} {tedge} {50n - dead - tedge} 100n)
XB1   p1s  0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
XB2   p2s  0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
XDA   p1 cka vdd 0 ccp_clkbuf
XDB   p2 ckb vdd 0 ccp_clkbuf

XS1   vdd vdd out out vdd out vdd out cka ckb clk vdd 0 ccp_stage
IL    out 0 20u
CL    out 0 50p
.ic v(out)={2*vdd-0.15} v(xs1.pw)={vdd-0.15} v(xs1.nw)={2*vdd}

* ------------------------------------------------------------------------------
* Unit switches for VSP and ISR
* ------------------------------------------------------------------------------
* 1 um devices with the source at 0 V, idle through the transient. Gate,
* drain and body are set afterwards from the stage run.
XNU DN GN 0 BN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPU DP GP 0 BP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
VGN GN 0 0
VGP GP 0 0
VDN DN 0 0
VDP DP 0 0
VBN BN 0 0
VBP BP 0 0

* ------------------------------------------------------------------------------
* Stage with scaled switches and its own pairs, plates with 0.2 ns edges
* ------------------------------------------------------------------------------
* The pairs are those of ccp_stage and are not scaled, so a wider switch also
* loads its gate node more and sees a smaller swing, as it would in the cell.
* The wells sit on ideal rails at OUT - VDD and IN + VDD.
.subckt sizing_stage IN OUT CKA CKB PW NW wscale=1
XCA  FA CKA sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
XCB  FB CKB sky130_fd_pr__cap_mim_m3_1 w=69.7 l=69.7
XCGA GA CKA sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCGB GB CKB sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCHA HA CKA sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCHB HB CKB sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XMGA GA GB IN  PW sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMGB GB GA IN  PW sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHA HA HB OUT NW sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHB HB HA OUT NW sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNA FA GB IN  PW sky130_fd_pr__nfet_g5v0d10v5 w={6.3*wscale} l=0.5 as={1.83*wscale} ad={1.83*wscale} ps={12.6*wscale+0.58} pd={12.6*wscale+0.58}
XMNB FB GA IN  PW sky130_fd_pr__nfet_g5v0d10v5 w={6.3*wscale} l=0.5 as={1.83*wscale} ad={1.83*wscale} ps={12.6*wscale+0.58} pd={12.6*wscale+0.58}
XMPA FA HB OUT NW sky130_fd_pr__pfet_g5v0d10v5 w={22.5*wscale} l=0.5 as={6.53*wscale} ad={6.53*wscale} ps={45*wscale+0.58} pd={45*wscale+0.58}
XMPB FB HA OUT NW sky130_fd_pr__pfet_g5v0d10v5 w={22.5*wscale} l=0.5 as={6.53*wscale} ad={6.53*wscale} ps={45*wscale+0.58} pd={45*wscale+0.58}
.ends sizing_stage

VSIN SIN 0 {vdd}
VSPW SPW 0 {vdd-0.3}
VSNW SNW 0 {2*vdd}
* one stage a width, each output rail 0.3 V under an ideal doubler
XST0 SIN SOUT0 PA PB SPW SNW sizing_stage wscale=0.35
VSOUT0 SOUT0 0 {2*vdd-0.3}
XST1 SIN SOUT1 PA PB SPW SNW sizing_stage wscale=0.5
VSOUT1 SOUT1 0 {2*vdd-0.3}
XST2 SIN SOUT2 PA PB SPW SNW sizing_stage wscale=0.7
VSOUT2 SOUT2 0 {2*vdd-0.3}
XST3 SIN SOUT3 PA PB SPW SNW sizing_stage wscale=1
VSOUT3 SOUT3 0 {2*vdd-0.3}
XST4 SIN SOUT4 PA PB SPW SNW sizing_stage wscale=1.4
VSOUT4 SOUT4 0 {2*vdd-0.3}
XST5 SIN SOUT5 PA PB SPW SNW sizing_stage wscale=2
VSOUT5 SOUT5 0 {2*vdd-0.3}
XST6 SIN SOUT6 PA PB SPW SNW sizing_stage wscale=2.8
VSOUT6 SOUT6 0 {2*vdd-0.3}
VPA PA 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
VPB PB 0 pulse({vdd} 0 0 0.2n 0.2n 49.8n 100n)

.save v(vdd) v(out) v(xs1.pw) v(xs1.nw) v(xs1.ga) v(xs1.gb) v(xs1.ha) v(xs1.hb)
+     i(VSOUT0) i(VSOUT1) i(VSOUT2) i(VSOUT3) i(VSOUT4) i(VSOUT5) i(VSOUT6) v(SIN)
+     i(VDN) i(VDP)

.control
tran 0.05n 2u

* ------------------------------------------------------------------------------
* Pair swing and well bias of the stage
* ------------------------------------------------------------------------------
* Each pair node is read at the middle of both half cycles of the last clock,
* away from the plate edges.
foreach node ga gb ha hb
  let early = -100
  let late = -100
  meas tran early find v(xs1.{$node}) at=1.936u
  meas tran late find v(xs1.{$node}) at=1.986u
  if (early < -99) | (late < -99)
    echo "ERROR: no level on $node, figures withheld"
    quit 1
  end
  let swing_{$node} = abs(early - late)
end
let swing_n_v = (swing_ga + swing_gb)/2
let swing_p_v = (swing_ha + swing_hb)/2
meas tran pw_rail avg v(xs1.pw) from=1.5u to=2u
meas tran nw_rail avg v(xs1.nw) from=1.5u to=2u
meas tran out_level avg v(out) from=1.5u to=2u
let vsb_n_v = vsupply - pw_rail
let vsb_p_v = nw_rail - out_level

* ------------------------------------------------------------------------------
* Charge the scaled stages deliver against switch width
* ------------------------------------------------------------------------------
let scales = vector(7)
let delivered = vector(7)
let scales[0] = 0.35
meas tran iout avg i(VSOUT0) from=1u to=2u
let delivered[0] = iout
let scales[1] = 0.5
meas tran iout avg i(VSOUT1) from=1u to=2u
let delivered[1] = iout
let scales[2] = 0.7
meas tran iout avg i(VSOUT2) from=1u to=2u
let delivered[2] = iout
let scales[3] = 1
meas tran iout avg i(VSOUT3) from=1u to=2u
let delivered[3] = iout
let scales[4] = 1.4
meas tran iout avg i(VSOUT4) from=1u to=2u
let delivered[4] = iout
let scales[5] = 2
meas tran iout avg i(VSOUT5) from=1u to=2u
let delivered[5] = iout
let scales[6] = 2.8
meas tran iout avg i(VSOUT6) from=1u to=2u
let delivered[6] = iout
let best = vecmax(delivered)
let best_scale = 0
foreach index 0 1 2 3 4 5 6
  if delivered[$index] = best
    let best_scale = scales[$index]
  end
end
let i_best_ua = 1e6*best
let i_035_ua = 1e6*delivered[0]
let i_050_ua = 1e6*delivered[1]
let i_070_ua = 1e6*delivered[2]
let i_100_ua = 1e6*delivered[3]
let i_140_ua = 1e6*delivered[4]
let i_200_ua = 1e6*delivered[5]
let i_280_ua = 1e6*delivered[6]
let w_opt_um = 6.3*best_scale
print swing_n_v swing_p_v vsb_n_v vsb_p_v
print i_035_ua i_050_ua i_070_ua i_100_ua i_140_ua i_200_ua i_280_ua
print i_best_ua w_opt_um

* Each analysis below opens a plot of its own, so the figures that the later
* ones need are carried in shell variables.
let body_n = -vsb_n_v
let body_p = vsb_p_v
let gate_p = -swing_p_v
let drain_n = vsupply/2
let drain_p = -vsupply/2
set swing_n = "$&swing_n_v"
set body_n = "$&body_n"
set body_p = "$&body_p"
set gate_p = "$&gate_p"
set drain_n = "$&drain_n"
set drain_p = "$&drain_p"
set w_opt = "$&w_opt_um"

* ------------------------------------------------------------------------------
* Switching point: gate voltage at which forward conduction stops
* ------------------------------------------------------------------------------
* Gate swept from the source to the pair swing with 50 mV of forward drain
* bias and the well bias of the stage. The switch counts as off once its
* current is 1% of the current at the full swing.
alter VBN = $body_n
alter VBP = $body_p
alter VDN = -0.05
alter VDP = 0.05
dc VGN 0 $swing_n 0.001
let in_fwd = abs(i(VDN))
let off_n = 0.01*in_fwd[length(in_fwd) - 1]
let vsp_minus_v2_v = -1
meas dc vsp_minus_v2_v when in_fwd=$&off_n cross=1
set vsp_n = "$&vsp_minus_v2_v"
dc VGP $gate_p 0 0.001
let ip_fwd = abs(i(VDP))
let off_p = 0.01*ip_fwd[0]
let vgp_off = 1
meas dc vgp_off when ip_fwd=$&off_p cross=1
let v1_minus_vsp_v = -vgp_off
set vsp_p = "$&v1_minus_vsp_v"

* ------------------------------------------------------------------------------
* Reverse current per um at the pair swing
* ------------------------------------------------------------------------------
* VDS = VDD/2 against the conducting direction, the gate at the swing
alter VGN = $swing_n
alter VGP = $gate_p
alter VDN = $drain_n
alter VDP = $drain_p
op
let isr_n_a_per_m = abs(i(VDN))/1e-6
let isr_p_a_per_m = abs(i(VDP))/1e-6

* ------------------------------------------------------------------------------
* Fitted k and the widths of equation (31)
* ------------------------------------------------------------------------------
* VSP - V2 of the NMOS and V1 - VSP of the PMOS are the gate voltages at
* turn-off, each taken from the switch's own source (IN or OUT).
if ($vsp_n <= 0) | ($vsp_p <= 0)
  echo "ERROR: no switching point, figures withheld"
  quit 1
end
let vsp_minus_v2_v = $vsp_n
let v1_minus_vsp_v = $vsp_p
let period = 100e-9
let cfly = 9.75e-12
let k_fit = $w_opt*1e-6*period*isr_n_a_per_m/(2*cfly*vsp_minus_v2_v)
let w31_n_um = 1e6*2*k_fit*cfly*vsp_minus_v2_v/(period*isr_n_a_per_m)
let w31_p_um = 1e6*2*k_fit*cfly*v1_minus_vsp_v/(period*isr_p_a_per_m)

print vsp_minus_v2_v v1_minus_vsp_v isr_n_a_per_m isr_p_a_per_m
print k_fit w31_n_um w31_p_um
.endc
.end
