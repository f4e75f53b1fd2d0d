* sibvref current mirror

.subckt sibvref_mirror vdd vg va vb vref vtemp vt sense vss

* source degeneration, ten res_high_po units (about 100 kOhm) a branch
* The 0.3 V drop cuts the units' current mismatch by about 3.3 (gm Rs near 2.3 at 2.9 uA, tt).
* Its own mismatch, about 0.2% a branch, is what is left once the units are large. I Rs is
* Vref times 10/21 at every corner, because the branch current is Vref over Rref.
XRS1_1 vdd s1_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1_2 s1_1 s1_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1_3 s1_2 s1_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1_4 s1_3 s1_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1_5 s1_4 s1_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1_6 s1_5 s1_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1_7 s1_6 s1_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1_8 s1_7 s1_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1_9 s1_8 s1_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1_10 s1_9 s1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2_1 vdd s2_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2_2 s2_1 s2_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2_3 s2_2 s2_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2_4 s2_3 s2_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2_5 s2_4 s2_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2_6 s2_5 s2_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2_7 s2_6 s2_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2_8 s2_7 s2_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2_9 s2_8 s2_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2_10 s2_9 s2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3_1 vdd s3_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3_2 s3_1 s3_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3_3 s3_2 s3_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3_4 s3_3 s3_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3_5 s3_4 s3_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3_6 s3_5 s3_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3_7 s3_6 s3_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3_8 s3_7 s3_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3_9 s3_8 s3_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3_10 s3_9 s3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4_1 vdd s4_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4_2 s4_1 s4_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4_3 s4_2 s4_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4_4 s4_3 s4_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4_5 s4_4 s4_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4_6 s4_5 s4_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4_7 s4_6 s4_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4_8 s4_7 s4_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4_9 s4_8 s4_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4_10 s4_9 s4 vss sky130_fd_pr__res_high_po w=0.69 l=20

* array end dummies, ends and body on vss
XRSD1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD2 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20

* mirror units, one common-centroid array
* 120 um2 a unit for the non-PTAT budget. L=8 rather than a wider L=4 unit holds gm/ID to 8
* (2.9 uA, tt), which leaves M3 0.30% sigma against M1 and M2 where W=30 L=4 gave 0.34%.
XM1 d1 vg s1 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=8 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2 d2 vg s2 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=8 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3 d3 vg s3 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=8 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4 d4 vg s4 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=8 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=8 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=8 ad=4.35 as=4.35 pd=30.58 ps=30.58

* cascodes on one gate
* gm/ID 13, 0.3 uA/um at L=1, tt, for a Vdsat near 0.1 V
XMC1 va vc d1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 vb vc d2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC4 vtemp vc d4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vref cascode, 60% width
* Below about 1.3 V the cascodes leave saturation. MC1 and MC2 then hold their drains 86 mV
* above vref's (va against vref), so M1 and M2 lose current before M3 and the loop drove Vref
* 6.5 mV high at 1.2 V (tt). The narrower MC3 raises d3 with them and cuts that to 2.6 mV on
* the extracted core. It also leaves M3 less Vsd than M1 and M2 at every supply, and vc follows
* vdd poorly at sf (MN3 has 0.12 V), so PSRR at 1 kHz at sf falls from 79 dB (W=10, schematic) to 54 dB
* (extracted).
XMC3 vref vc d3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* bias and sense sources, a third of a unit on three times the degeneration
* Three 0.69 x 200 segments give about 290 kOhm, so each source carries about 1 uA.
XRS5_1 vdd s5_1 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS5_2 s5_1 s5_2 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS5_3 s5_2 s5 vss sky130_fd_pr__res_high_po w=0.69 l=200
XM5 vbn vg s5 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRS6_1 vdd s6_1 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS6_2 s6_1 s6_2 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS6_3 s6_2 s6 vss sky130_fd_pr__res_high_po w=0.69 l=200
XM6 sense vg s6 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS bias diode and sinks
* 0.25 uA/um at L=4 puts them in weak inversion, so MN3 stays saturated with vc near 0.2 V
* at ss, 1.62 V, -40 C
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 vt vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 vc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail-unit diode for the amplifier and buffer tails
* gm/ID 14, 0.2 uA/um at L=1, tt
XMT vt vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate diode
* A long, narrow device in strong inversion sets vc below the degenerated sources by enough
* to split the headroom between the units and the cascodes. L=10 leaves each unit and cascode
* at least 0.1 V above saturation at ss, sf, fs and ff. L=11 pushes MN3 out of saturation at sf.
XMCB vc vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends sibvref_mirror
