* sibvref test-port buffer

.subckt sibvref_tpbuf vdd vss in fb out vt en swap

* Invert en and swap
* L=0.35 because the minimum-length pfet leaks about 0.2 uA/um at ff 125 C
XI1p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2p swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Bias the pair
* two units for 1.07 uA a side, gm/ID 13.9 at 0.21 uA/um, L=1, tt
XT1 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT2 tail vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Place the enable switch on the drain side, so the units keep their source at vdd.
* L=0.5 limits its off leakage at ff 125 C, and W=8 keeps it conducting with the common source at 0.72 V.
XS1 common en_b tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Input pair
* gm/ID 19.0 at 0.013 uA/um, L=2, tt. W/L=40 holds Vsg to 0.64 V at ss 1.62 V -40 C with in at 0.86 V, which leaves the tail 0.12 V (0.07 V at sf).
* The wells go to vdd because the body effect then lifts the common source 0.29 V above ve2 at fs 1.62 V 125 C
* with the passives low, which keeps the pair 0.26 V above its drains. L=2 gives the first stage a gain of about 65,
* which holds the offset of stage1 against the mirror to 34 uV with vref selected at tt.
XM1 drain1 gate1 common vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM2 drain2 gate2 common vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* Steer in and fb to the pair gates
* nfet W=8 because both devices are near threshold at ss 1.62 V -40 C with 0.86 V, where the gate still sees about 60 kOhm
XG1an in swap_b gate1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1ap in swap gate1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1bn fb swap gate1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG1bp fb swap_b gate1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2an fb swap_b gate2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2ap fb swap gate2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2bn in swap gate2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XG2bp in swap_b gate2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* First-stage load
* gm/ID 19.6 at 0.13 uA/um, L=4, tt. The lvt device sits at 0.40 V at ff 125 C and at 0.45 V at fs 1.62 V 125 C.
XM3 drain1 mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 drain2 mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Swap the diode and output sides
* minimum size, no dc current flows through them
XL1an drain2 swap_b mirror vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1ap drain2 swap mirror vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1bn drain1 swap mirror vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1bp drain1 swap_b mirror vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2an drain1 swap_b stage1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2ap drain1 swap stage1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2bn drain2 swap stage1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2bp drain2 swap_b stage1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold the output device off
* L=0.5 so its leakage does not unbalance the first stage at ff 125 C
XD1 stage1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output stage
* gm/ID 22.4 at 0.20 uA/um, L=1, tt. W=48 holds stage1 to 0.41 V at ff 125 C.
XM5 out stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* 15 units cover the 8.6 uA pin load at 0.86 V and leave M5 4.0 uA at ss -40 C, gm/ID 13.9 at 0.21 uA/um, L=1, tt
XU1 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU2 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU3 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU4 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU5 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU6 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU7 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU8 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU9 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU10 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU11 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU12 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU13 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU14 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU15 pull_up vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* W=20 L=0.5 drops 0.40 V at ss 1.62 V -40 C with out at 0.86 V, which leaves the units 0.36 V
XS2 out en_b pull_up vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Compensate the loop
* 28.8 kOhm moves the Miller zero into the left half plane, near the output pole
XRz out zero vss sky130_fd_pr__res_high_po w=0.69 l=60
* 1.96 pF in all, unity-gain frequency 1.1 to 1.9 MHz
XC1 stage1 zero sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC2 stage1 zero sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends sibvref_tpbuf
