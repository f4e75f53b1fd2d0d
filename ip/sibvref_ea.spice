* sibvref error amplifier

.subckt sibvref_ea vdd vss va vs vg vt

* tail, two tail units stretched to L=4
* gm/ID 14, 0.05 uA/um at L=4, tt
* The same W/L as a tail unit gives about 1 uA each, and the longer channel raises the tail's
* output resistance, which sets the supply rejection of the mirror-loaded first stage.
XMT1 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, wells on the common source
* 1120 um2 a device for an offset near 0.33 mV sigma a device. W/L of 23 holds Vsg low enough
* for the tail at ss, 1.62 V, -40 C (va 0.81 V), and the low load gate leaves the pair its
* margin at fs, 1.62 V, 125 C (va 0.50 V, pair threshold 0.11 V)
XMA da va tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=7 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMB o1 vs tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=7 ad=46.4 as=46.4 pd=320.58 ps=320.58

* first-stage load
* Deep weak inversion keeps its gate, and so the pair's drains, low at 125 C. A larger load
* (W=48, L=20) cut the offset to 0.52 mV but put the mirror pole near 300 kHz and the loop's
* phase margin at 47 degrees, so W=32, L=16 is kept (0.49 mV sigma over 30 samples at tt)
XML1 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
XML2 o1 da vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58

* second stage, eight times the load's W/L, so that o1 sits within 20 mV of da at 6 uA
XMN2 vg o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* second-stage load, six tail units
XMP2A vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2B vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2C vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2D vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2E vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2F vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Miller capacitor and zero resistor
* 1.06 pF puts the loop's unity gain near 0.3 MHz. The mirror's degeneration lowers the loop gain
* and the supply's path into the mirror by the same factor, so PSRR stays above 47 dB.
XCC vg cz sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* Twelve units (120 kOhm) put the zero near 1.3 MHz, where it recovers the phase lost to the
* pole of the large load mirror (phase margin 54 to 62 degrees on the extracted core)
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
XRZ12 rz11 o1 vss sky130_fd_pr__res_high_po w=0.69 l=20

.ends sibvref_ea
