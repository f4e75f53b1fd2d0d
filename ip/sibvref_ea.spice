* sibvref error amplifier

.subckt sibvref_ea vdd vss va vs vg vt

* tail, two tail units stretched to L=4
* The same W/L as a tail unit gives about 1 uA each, and the longer channel raises the tail's
* output resistance, which sets the supply rejection of the mirror-loaded first stage.
XMT1 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, wells on the common source
* gm/ID 16, 0.025 uA/um at L=4, tt; the area is set by offset, 0.86 mV sigma a device
XMA da va tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB o1 vs tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* first-stage load
* Low-threshold devices, long and in strong inversion, so that their flicker noise stays small
* while o1 still sits below the pair's source at ff 125 C
XML1 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML2 o1 da vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, six times the load's W/L for 6 uA
XMN2 vg o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* second-stage load, six tail units
XMP2A vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2B vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2C vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2D vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2E vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2F vg vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Miller capacitor with its zero-nulling resistor
* 1.3 pF puts the loop gain above 63 dB at 1 kHz, which the supply rejection needs at ss, -40 C
XCC vg cz sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
XRZ cz o1 vss sky130_fd_pr__res_high_po w=0.69 l=20

.ends sibvref_ea
