* sibvref start-up

.subckt sibvref_startup vdd vss sense vg

* sense resistor, eight 100 kOhm segments
* The sense copy of the branch current (about 1 uA) gives 0.8 V here at nominal, so the detector
* releases vg at 73% to 89% of nominal over the corners, with the resistor corner tracked.
XRS1 sense rs1 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS4 rs3 rs4 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS5 rs4 rs5 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS6 rs5 rs6 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS7 rs6 rs7 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS8 rs7 vss vss sky130_fd_pr__res_high_po w=0.69 l=200

* current detector
* Its threshold, about 0.63 V of sense at -40 C, sets the release point
XMS det sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector pull-up, two long devices, about 20 nA once released
XMPU1 det vss pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU2 pu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-down on the mirror gate
* W=1, L=0.5 outpulls the amplifier's second stage at full drive (tens of uA), holding vg at
* 37 to 140 mV over the corners (review_pulldown, schematic), so the start-up wins while it acts
XMPD vg det vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sibvref_startup
