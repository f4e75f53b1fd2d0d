sibvref saturation margins of the analog devices
* Written by benches/review/make_margins.py; edit the script, not this file.
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc
.include $ROOT/benches/released.inc

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

.control
op

* check that the loop regulates
let loop_error_mv = (v(xdut.xopen.vs) - v(xdut.xopen.va)) * 1000
let diode_v = v(xdut.xopen.va)
if abs(loop_error_mv) > 5 | diode_v < 0.3
  echo "loop_check: vs - va is $&loop_error_mv mV and va $&diode_v V, so the loop does not regulate"
  quit 3
end

* print |Vds| - Vdsat of each device, in mV
let mirror_m1 = (abs(@m.xdut.xopen.xcore.xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_mirror_m1_mv = $&mirror_m1"
let mirror_m2 = (abs(@m.xdut.xopen.xcore.xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_mirror_m2_mv = $&mirror_m2"
let mirror_m3 = (abs(@m.xdut.xopen.xcore.xmirror.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_mirror_m3_mv = $&mirror_m3"
let mirror_m4 = (abs(@m.xdut.xopen.xcore.xmirror.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_mirror_m4_mv = $&mirror_m4"
let mirror_mc1 = (abs(@m.xdut.xopen.xcore.xmirror.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_mirror_mc1_mv = $&mirror_mc1"
let mirror_mc2 = (abs(@m.xdut.xopen.xcore.xmirror.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_mirror_mc2_mv = $&mirror_mc2"
let mirror_mc3 = (abs(@m.xdut.xopen.xcore.xmirror.xmc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xmc3.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_mirror_mc3_mv = $&mirror_mc3"
let mirror_mc4 = (abs(@m.xdut.xopen.xcore.xmirror.xmc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xmc4.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_mirror_mc4_mv = $&mirror_mc4"
let mirror_m5 = (abs(@m.xdut.xopen.xcore.xmirror.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_mirror_m5_mv = $&mirror_m5"
let mirror_mt = (abs(@m.xdut.xopen.xcore.xmirror.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_mirror_mt_mv = $&mirror_mt"
let mirror_mcb = (abs(@m.xdut.xopen.xcore.xmirror.xmcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_mirror_mcb_mv = $&mirror_mcb"
let mirror_mn1 = (abs(@m.xdut.xopen.xcore.xmirror.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xmn1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_mirror_mn1_mv = $&mirror_mn1"
let mirror_mn2 = (abs(@m.xdut.xopen.xcore.xmirror.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xmn2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_mirror_mn2_mv = $&mirror_mn2"
let mirror_mn3 = (abs(@m.xdut.xopen.xcore.xmirror.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xmirror.xmn3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_mirror_mn3_mv = $&mirror_mn3"
let ea_mt1 = (abs(@m.xdut.xopen.xcore.xea.xmt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xea.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_ea_mt1_mv = $&ea_mt1"
let ea_mt2 = (abs(@m.xdut.xopen.xcore.xea.xmt2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xea.xmt2.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_ea_mt2_mv = $&ea_mt2"
let ea_ma = (abs(@m.xdut.xopen.xcore.xea.xma.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xea.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_ea_ma_mv = $&ea_ma"
let ea_mb = (abs(@m.xdut.xopen.xcore.xea.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xea.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_ea_mb_mv = $&ea_mb"
let ea_mfa1 = (abs(@m.xdut.xopen.xcore.xea.xmfa1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xea.xmfa1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_ea_mfa1_mv = $&ea_mfa1"
let ea_mfa2 = (abs(@m.xdut.xopen.xcore.xea.xmfa2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xea.xmfa2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_ea_mfa2_mv = $&ea_mfa2"
let ea_mfa3 = (abs(@m.xdut.xopen.xcore.xea.xmfa3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xea.xmfa3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_ea_mfa3_mv = $&ea_mfa3"
let ea_mfa4 = (abs(@m.xdut.xopen.xcore.xea.xmfa4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xea.xmfa4.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_ea_mfa4_mv = $&ea_mfa4"
let ea_mfb1 = (abs(@m.xdut.xopen.xcore.xea.xmfb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xea.xmfb1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_ea_mfb1_mv = $&ea_mfb1"
let ea_mfb2 = (abs(@m.xdut.xopen.xcore.xea.xmfb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xea.xmfb2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_ea_mfb2_mv = $&ea_mfb2"
let ea_mfb3 = (abs(@m.xdut.xopen.xcore.xea.xmfb3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xea.xmfb3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_ea_mfb3_mv = $&ea_mfb3"
let ea_mfb4 = (abs(@m.xdut.xopen.xcore.xea.xmfb4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xea.xmfb4.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_ea_mfb4_mv = $&ea_mfb4"
let ea_mca = (abs(@m.xdut.xopen.xcore.xea.xmca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xea.xmca.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_ea_mca_mv = $&ea_mca"
let ea_mcb = (abs(@m.xdut.xopen.xcore.xea.xmcb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xea.xmcb.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_ea_mcb_mv = $&ea_mcb"
let ea_mla = (abs(@m.xdut.xopen.xcore.xea.xmla.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xea.xmla.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_ea_mla_mv = $&ea_mla"
let ea_mlb = (abs(@m.xdut.xopen.xcore.xea.xmlb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xea.xmlb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_ea_mlb_mv = $&ea_mlb"
let ea_mp2 = (abs(@m.xdut.xopen.xcore.xea.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xea.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_ea_mp2_mv = $&ea_mp2"
let ea_mn21 = (abs(@m.xdut.xopen.xcore.xea.xmn21.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xea.xmn21.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "margin_ea_mn21_mv = $&ea_mn21"
let ea_mbs = (abs(@m.xdut.xopen.xcore.xea.xmbs.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xea.xmbs.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_ea_mbs_mv = $&ea_mbs"
let ea_mbc = (abs(@m.xdut.xopen.xcore.xea.xmbc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xea.xmbc.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "margin_ea_mbc_mv = $&ea_mbc"
.endc
.end
