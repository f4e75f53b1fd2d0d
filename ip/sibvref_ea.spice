* sibvref error amplifier

.subckt sibvref_ea vdd vss va vs vg vt

* tail, 1.5 uA each at L=8
* The sink bias XMBS copies vt at the same L, so the folding ratio is a width ratio and holds
* over corners and temperature. L=8 keeps the tail's output resistance with 0.12 V across it at
* sf, -40 C.
XMT1 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=93.6 l=8 ad=27.144 as=27.144 pd=187.78 ps=187.78
XMT2 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=93.6 l=8 ad=27.144 as=27.144 pd=187.78 ps=187.78

* input pair, wells on the common source
* 4160 um2 a device for 0.17 mV sigma of Vth. W/L of 154 sets Vsg so that the tail keeps 117 mV
* above saturation at sf, -40 C (va 0.80 V) and the pair 108 mV at fs, 125 C (va 0.50 V).
* Its gate capacitance puts a pole below 1 MHz on the inputs, which sets the Miller capacitor.
XMA fa va tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=5.2 ad=232 as=232 pd=1600.58 ps=1600.58
XMB fb vs tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=5.2 ad=232 as=232 pd=1600.58 ps=1600.58

* folding sinks, 1.97 uA each, four L=20 devices in series
* The kit's mismatch is in Vth alone, so a stack's share of the offset falls with its length and
* hardly with its inversion level. Strong inversion would need the folding nodes above 0.45 V,
* which the pair cannot give at fs, so the stacks run at gm/ID 17 and W=40 keeps them saturated
* with the folding nodes at 0.25 to 0.37 V.
XMFA1 fa vnb fa_s1 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFA2 fa_s1 vnb fa_s2 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFA3 fa_s2 vnb fa_s3 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFA4 fa_s3 vnb vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFB1 fb vnb fb_s1 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFB2 fb_s1 vnb fb_s2 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFB3 fb_s2 vnb fb_s3 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFB4 fb_s3 vnb vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding cascodes, weak inversion
* A narrow device lets the folding nodes rise with temperature about as fast as the sinks need.
XMCA xa vcn fa vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB o1 vcn fb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first-stage load to vdd, 0.47 uA a side
* One L=20 device keeps the mirror pole near 1 MHz. A longer stack halved the load's offset but
* cost 30 degrees of phase margin. The load current is also the fold's spare current, which
* clears the pair's channel charge after an overload at start-up and on a slow supply ramp.
XMLA xa xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLB o1 xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second stage, 3.3 uA
* The PMOS runs near the load's Vsg, so o1 sits 70 to 100 mV above xa and the systematic offset
* stays within 75 uV at every corner.
XMP2 vg o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second-stage sink
* A single L=20 device keeps the load on vnb small for start-up. Its ratio to the stacked bias
* moves with the corner, which only the second-stage current sees.
XMN21 vg vnb vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58

* sink bias, 2.28 uA
* 1.5 tail units at the tail's L. The sinks take 40/46 of it.
XMBS vnb vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140.4 l=8 ad=40.716 as=40.716 pd=281.38 ps=281.38
XMNS1 vnb vnb ns_s1 vss sky130_fd_pr__nfet_01v8 w=46 l=20 ad=13.34 as=13.34 pd=92.58 ps=92.58
XMNS2 ns_s1 vnb ns_s2 vss sky130_fd_pr__nfet_01v8 w=46 l=20 ad=13.34 as=13.34 pd=92.58 ps=92.58
XMNS3 ns_s2 vnb ns_s3 vss sky130_fd_pr__nfet_01v8 w=46 l=20 ad=13.34 as=13.34 pd=92.58 ps=92.58
XMNS4 ns_s3 vnb vss vss sky130_fd_pr__nfet_01v8 w=46 l=20 ad=13.34 as=13.34 pd=92.58 ps=92.58

* cascode bias, 0.58 uA
* A narrow device in strong inversion puts the folding nodes at 0.25 V at ss, -40 C, 0.30 V at
* tt and 0.35 V at fs, 125 C, between the sinks' saturation and the pair's drain limit.
XMBC vcn vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNC vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98

* Miller capacitor and zero resistor
* 7.2 pF holds the unity gain at 0.07 to 0.23 MHz, below the input pole, and gives 71 to 95
* degrees of phase margin on the extracted core (loop bench, five corners and trim ends). With
* 4.6 pF the drawn core's wiring took the rejection valley near 400 kHz to 38 dB at sf.
XCC vg cz sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XRZ1 cz rz1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ2 rz1 rz2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ3 rz2 rz3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ4 rz3 rz4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ5 rz4 rz5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ6 rz5 rz6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ7 rz6 rz7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ8 rz7 rz8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ9 rz8 rz9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ10 rz9 rz10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ11 rz10 rz11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ12 rz11 rz12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ13 rz12 rz13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ14 rz13 rz14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ15 rz14 rz15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ16 rz15 o1 vss sky130_fd_pr__res_high_po w=0.69 l=20

.ends sibvref_ea
