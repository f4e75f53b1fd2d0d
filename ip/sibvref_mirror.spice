* sibvref current mirror

.subckt sibvref_mirror vdd vg va vb vref vtemp vt sense vss

* mirror units, one common-centroid array
* gm/ID 8, 0.3 uA/um at L=4, tt
* Units of 160 um2 halved the spread but loaded vg with 4 pF, which left the loop too little
* large-signal margin to settle from the start-up's overshoot, so the units stay at 40 um2.
XM1 d1 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 d2 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 d4 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascodes on one gate
* gm/ID 13, 0.3 uA/um at L=1, tt, for a Vdsat near 0.1 V
XMC1 va vc d1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 vb vc d2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC3 vref vc d3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC4 vtemp vc d4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bias source, a third of a unit for about 1 uA
XM5 vbn vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=4 ad=0.96 as=0.96 pd=7.18 ps=7.18

* NMOS bias diode and sinks
* gm/ID 11, 1 uA/um at L=4, tt
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 vt vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 vc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail-unit diode for the amplifier and buffer tails
* gm/ID 14, 0.2 uA/um at L=1, tt
XMT vt vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate diode
* A long, narrow device in strong inversion puts vc low enough that the mirror units keep 0.3 V
* of Vsd above saturation at ss, 1.62 V, -40 C, while the cascodes keep 0.2 V
XMCB vc vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up sense source, a third of a unit for about 1 uA
XM6 sense vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.3 l=4 ad=0.96 as=0.96 pd=7.18 ps=7.18

.ends sibvref_mirror
