* sibvref error amplifier

.subckt sibvref_ea vdd vss va vs vg vt

* tail, two tail units stretched to L=4
* gm/ID 14, 0.05 uA/um at L=4, tt
* The same W/L as a tail unit gives about 1 uA each, and the longer channel raises the tail's
* output resistance, which sets the supply rejection of the mirror-loaded first stage.
XMT1 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, wells on the common source
* gm/ID 18, 0.011 uA/um at L=3, tt; the area is set by offset (0.66 mV sigma a device), and the
* low density keeps Vsg small enough to leave the tail 0.1 V above saturation at ss, 1.62 V, -40 C
XMA da va tail tail sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMB o1 vs tail tail sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58

* first-stage load
* gm/ID 17, 0.06 uA/um at L=16, tt; the large area keeps the load's flicker noise below the pair's,
* and the low threshold (VGS 0.43 V at ff 125 C) keeps the pair 0.1 V above saturation there
XML1 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML2 o1 da vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage, six times the load's W/L for 6 uA
XMN2 vg o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* second-stage load, six tail units
XMP2A vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2B vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2C vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2D vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2E vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2F vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Miller capacitor and zero resistor
* 1.3 pF puts the loop gain above 63 dB at 1 kHz, which the supply rejection needs at ss, -40 C
XCC vg cz sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
* Four units (40 kOhm, about three times 1/gm of the second stage) put the zero in the left half
* plane near 3 MHz, where it recovers the phase lost to the pole of the load mirror
XRZ1 cz rz1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ2 rz1 rz2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ3 rz2 rz3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRZ4 rz3 o1 vss sky130_fd_pr__res_high_po w=0.69 l=20

.ends sibvref_ea
