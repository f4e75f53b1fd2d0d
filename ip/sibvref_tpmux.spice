* sibvref test-port multiplexer
* Written by ip/make_switches.py; edit the script, not this file.

.subckt sibvref_tpmux vdd vss va vs ve2 vref vtemp tp_en tp_sel0 tp_sel1 tp_sel2 out bufen swap

* Buffer the enable and channel code
* Logic devices are 0.42/0.84 um at L=0.25 because pfet_01v8 at L=0.15 leaks
* 0.2 uA/um at ff 125 C
Xtp_ena_n tp_en_b tp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp_ena_p tp_en_b tp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtp_enb_n tp_en_buf tp_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp_enb_p tp_en_buf tp_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtp_sel0a_n tp_sel0_b tp_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp_sel0a_p tp_sel0_b tp_sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtp_sel0b_n tp_sel0_buf tp_sel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp_sel0b_p tp_sel0_buf tp_sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtp_sel1a_n tp_sel1_b tp_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp_sel1a_p tp_sel1_b tp_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtp_sel1b_n tp_sel1_buf tp_sel1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp_sel1b_p tp_sel1_buf tp_sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtp_sel2a_n tp_sel2_b tp_sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp_sel2a_p tp_sel2_b tp_sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtp_sel2b_n tp_sel2_buf tp_sel2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp_sel2b_p tp_sel2_buf tp_sel2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Decode the channels
Xva_dec_n0 va_dec_stack0 tp_sel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xva_dec_n1 va_dec_stack1 tp_sel1_b va_dec_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xva_dec_n2 va_dec_stack2 tp_sel2_b va_dec_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xva_dec_n3 va_on_b tp_en_buf va_dec_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xva_dec_p0 va_on_b tp_en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xva_dec_p1 va_on_b tp_sel2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xva_dec_p2 va_on_b tp_sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xva_dec_p3 va_on_b tp_sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xva_deci_n va_on va_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xva_deci_p va_on va_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvs_dec_n0 vs_dec_stack0 tp_sel0_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvs_dec_n1 vs_dec_stack1 tp_sel1_b vs_dec_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvs_dec_n2 vs_dec_stack2 tp_sel2_b vs_dec_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvs_dec_n3 vs_on_b tp_en_buf vs_dec_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvs_dec_p0 vs_on_b tp_en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvs_dec_p1 vs_on_b tp_sel2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvs_dec_p2 vs_on_b tp_sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvs_dec_p3 vs_on_b tp_sel0_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvs_deci_n vs_on vs_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvs_deci_p vs_on vs_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xve2_dec_n0 ve2_dec_stack0 tp_sel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xve2_dec_n1 ve2_dec_stack1 tp_sel1_buf ve2_dec_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xve2_dec_n2 ve2_dec_stack2 tp_sel2_b ve2_dec_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xve2_dec_n3 ve2_on_b tp_en_buf ve2_dec_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xve2_dec_p0 ve2_on_b tp_en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xve2_dec_p1 ve2_on_b tp_sel2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xve2_dec_p2 ve2_on_b tp_sel1_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xve2_dec_p3 ve2_on_b tp_sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xve2_deci_n ve2_on ve2_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xve2_deci_p ve2_on ve2_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvtemp_dec_n0 vtemp_dec_stack0 tp_sel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvtemp_dec_n1 vtemp_dec_stack1 tp_sel1_b vtemp_dec_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvtemp_dec_n2 vtemp_dec_stack2 tp_sel2_buf vtemp_dec_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvtemp_dec_n3 vtemp_on_b tp_en_buf vtemp_dec_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvtemp_dec_p0 vtemp_on_b tp_en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvtemp_dec_p1 vtemp_on_b tp_sel2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvtemp_dec_p2 vtemp_on_b tp_sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvtemp_dec_p3 vtemp_on_b tp_sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvtemp_deci_n vtemp_on vtemp_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvtemp_deci_p vtemp_on vtemp_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Decode vref for codes 3 and 5
Xcode3_dec_n0 code3_dec_stack0 tp_sel0_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode3_dec_n1 code3_dec_stack1 tp_sel1_buf code3_dec_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode3_dec_n2 code3_dec_stack2 tp_sel2_b code3_dec_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode3_dec_n3 code3_b tp_en_buf code3_dec_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode3_dec_p0 code3_b tp_en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode3_dec_p1 code3_b tp_sel2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode3_dec_p2 code3_b tp_sel1_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode3_dec_p3 code3_b tp_sel0_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode5_dec_n0 code5_dec_stack0 tp_sel0_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode5_dec_n1 code5_dec_stack1 tp_sel1_b code5_dec_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode5_dec_n2 code5_dec_stack2 tp_sel2_buf code5_dec_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode5_dec_n3 code5_b tp_en_buf code5_dec_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode5_dec_p0 code5_b tp_en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode5_dec_p1 code5_b tp_sel2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode5_dec_p2 code5_b tp_sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode5_dec_p3 code5_b tp_sel0_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvref_dec_n0 vref_dec_stack0 code5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvref_dec_n1 vref_on code3_b vref_dec_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvref_dec_p0 vref_on code3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvref_dec_p1 vref_on code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xvref_deci_n vref_on_b vref_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvref_deci_p vref_on_b vref_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drive swap for code 5
* Output drivers are 1/2 um for about 1 ns into 50 fF
Xswap_drv_n swap code5_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswap_drv_p swap code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Drive bufen for codes 0 to 5
Xupper_dec_n0 upper_dec_stack0 tp_sel1_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xupper_dec_n1 upper_b tp_sel2_buf upper_dec_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xupper_dec_p0 upper_b tp_sel2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xupper_dec_p1 upper_b tp_sel1_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbufen_dec_n0 bufen_dec_stack0 upper_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbufen_dec_n1 bufen_b tp_en_buf bufen_dec_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbufen_dec_p0 bufen_b tp_en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbufen_dec_p1 bufen_b upper_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbufen_drv_n bufen bufen_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbufen_drv_p bufen bufen_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Connect the selected channel to out
* The NMOS is nfet_01v8_lvt at 12 um for 3.8 kOhm at 0.86 V, ss 1.62 V -40 C, where
* nfet_01v8 would need 50 um. The low threshold adds no leakage because an off
* gate sits at least 0.40 V below both terminals. The PMOS is off at every
* channel voltage and is kept at 1 um. out is on the inner strips to cut the
* leakage that a selected channel collects from the other gates.
Xva_sw_n out va_on va vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xva_sw_p out va_on_b va vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvs_sw_n out vs_on vs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xvs_sw_p out vs_on_b vs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xve2_sw_n out ve2_on ve2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xve2_sw_p out ve2_on_b ve2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvref_sw_n out vref_on vref vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xvref_sw_p out vref_on_b vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvtemp_sw_n out vtemp_on vtemp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xvtemp_sw_p out vtemp_on_b vtemp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sibvref_tpmux
