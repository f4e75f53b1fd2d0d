* sibvref start-up

.subckt sibvref_startup vdd vss sense vg

* sense resistor, eight segments of about 95 kOhm
* The sense copy of the branch current (0.99 uA at tt) gives 0.74 to 0.76 V here in operation at
* every corner, because the copy and the resistor both follow Vref over Rref.
XRS1 sense rs1 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS4 rs3 rs4 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS5 rs4 rs5 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS6 rs5 rs6 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS7 rs6 rs7 vss sky130_fd_pr__res_high_po w=0.69 l=200
XRS8 rs7 vss vss sky130_fd_pr__res_high_po w=0.69 l=200

* current detector
* W=4 against the weak pull-up releases vg at 0.50 V of sense at tt, two thirds of the branch
* current, and at 0.51 to 0.61 V at -40 C and 0.36 to 0.47 V at 125 C over process and supply.
* The release stays at least 0.13 V below the operating sense voltage, so MS sits in triode once
* the loop runs, and it still holds vg until the diodes conduct when cold.
XMS det sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector pull-up, eight long devices
* 170 nA at tt, 87 to 291 nA over the corners and supplies, which MS sinks in operation
XMPU1 det vss pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU2 pu1 vss pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU3 pu2 vss pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU4 pu3 vss pu4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU5 pu4 vss pu5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU6 pu5 vss pu6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU7 pu6 vss pu7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPU8 pu7 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-down on the mirror gate
* W=1, L=0.5 outpulls the amplifier's second stage at full drive (tens of uA), holding vg at
* 37 to 140 mV over the corners (review_pulldown, schematic), so the start-up wins while it acts
XMPD vg det vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sibvref_startup
