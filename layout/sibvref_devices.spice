* Device test cell for the sibvref layout

.subckt sibvref_devices emitter res_a res_b pmos_d pmos_g pmos_s pmos_b nlvt_d nlvt_g nlvt_s
+ nmos_d nmos_g nmos_s cap_top cap_bot stack_d stack_g stack_m stack_s vss
XQ vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
XR res_a res_b vss sky130_fd_pr__res_high_po w=0.69 l=20
XMP pmos_d pmos_g pmos_s pmos_b sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN1 nlvt_d nlvt_g nlvt_s vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2 nmos_d nmos_g nmos_s vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC cap_top cap_bot sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
XMS1 stack_d stack_g stack_m vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2 stack_m stack_g stack_s vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
