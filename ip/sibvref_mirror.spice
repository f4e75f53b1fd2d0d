* sibvref current mirror

.subckt sibvref_mirror vdd vg va vb vref vtemp vt sense vss

* source degeneration, two parallel strings of twenty res_high_po units a branch (about 100 kOhm)
* The 0.29 V drop cuts the units' current mismatch by about 3.3 (gm Rs near 2.3 at 2.9 uA, tt).
* The strings' own mismatch is a large share of what is left, and two strings of twenty units,
* four times the area of one string of ten, halve it to about 0.1% a branch. The unit is Rref's,
* so I Rs stays Vref times 10/21 at every corner, because the branch current is Vref over Rref.
XRS1A_1 vdd s1A_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_2 s1A_1 s1A_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_3 s1A_2 s1A_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_4 s1A_3 s1A_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_5 s1A_4 s1A_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_6 s1A_5 s1A_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_7 s1A_6 s1A_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_8 s1A_7 s1A_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_9 s1A_8 s1A_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_10 s1A_9 s1A_10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_11 s1A_10 s1A_11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_12 s1A_11 s1A_12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_13 s1A_12 s1A_13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_14 s1A_13 s1A_14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_15 s1A_14 s1A_15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_16 s1A_15 s1A_16 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_17 s1A_16 s1A_17 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_18 s1A_17 s1A_18 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_19 s1A_18 s1A_19 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1A_20 s1A_19 s1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_1 vdd s1B_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_2 s1B_1 s1B_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_3 s1B_2 s1B_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_4 s1B_3 s1B_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_5 s1B_4 s1B_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_6 s1B_5 s1B_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_7 s1B_6 s1B_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_8 s1B_7 s1B_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_9 s1B_8 s1B_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_10 s1B_9 s1B_10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_11 s1B_10 s1B_11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_12 s1B_11 s1B_12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_13 s1B_12 s1B_13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_14 s1B_13 s1B_14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_15 s1B_14 s1B_15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_16 s1B_15 s1B_16 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_17 s1B_16 s1B_17 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_18 s1B_17 s1B_18 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_19 s1B_18 s1B_19 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS1B_20 s1B_19 s1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_1 vdd s2A_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_2 s2A_1 s2A_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_3 s2A_2 s2A_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_4 s2A_3 s2A_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_5 s2A_4 s2A_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_6 s2A_5 s2A_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_7 s2A_6 s2A_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_8 s2A_7 s2A_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_9 s2A_8 s2A_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_10 s2A_9 s2A_10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_11 s2A_10 s2A_11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_12 s2A_11 s2A_12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_13 s2A_12 s2A_13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_14 s2A_13 s2A_14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_15 s2A_14 s2A_15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_16 s2A_15 s2A_16 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_17 s2A_16 s2A_17 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_18 s2A_17 s2A_18 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_19 s2A_18 s2A_19 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2A_20 s2A_19 s2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_1 vdd s2B_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_2 s2B_1 s2B_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_3 s2B_2 s2B_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_4 s2B_3 s2B_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_5 s2B_4 s2B_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_6 s2B_5 s2B_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_7 s2B_6 s2B_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_8 s2B_7 s2B_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_9 s2B_8 s2B_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_10 s2B_9 s2B_10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_11 s2B_10 s2B_11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_12 s2B_11 s2B_12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_13 s2B_12 s2B_13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_14 s2B_13 s2B_14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_15 s2B_14 s2B_15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_16 s2B_15 s2B_16 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_17 s2B_16 s2B_17 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_18 s2B_17 s2B_18 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_19 s2B_18 s2B_19 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS2B_20 s2B_19 s2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_1 vdd s3A_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_2 s3A_1 s3A_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_3 s3A_2 s3A_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_4 s3A_3 s3A_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_5 s3A_4 s3A_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_6 s3A_5 s3A_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_7 s3A_6 s3A_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_8 s3A_7 s3A_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_9 s3A_8 s3A_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_10 s3A_9 s3A_10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_11 s3A_10 s3A_11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_12 s3A_11 s3A_12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_13 s3A_12 s3A_13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_14 s3A_13 s3A_14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_15 s3A_14 s3A_15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_16 s3A_15 s3A_16 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_17 s3A_16 s3A_17 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_18 s3A_17 s3A_18 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_19 s3A_18 s3A_19 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3A_20 s3A_19 s3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_1 vdd s3B_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_2 s3B_1 s3B_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_3 s3B_2 s3B_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_4 s3B_3 s3B_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_5 s3B_4 s3B_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_6 s3B_5 s3B_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_7 s3B_6 s3B_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_8 s3B_7 s3B_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_9 s3B_8 s3B_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_10 s3B_9 s3B_10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_11 s3B_10 s3B_11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_12 s3B_11 s3B_12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_13 s3B_12 s3B_13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_14 s3B_13 s3B_14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_15 s3B_14 s3B_15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_16 s3B_15 s3B_16 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_17 s3B_16 s3B_17 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_18 s3B_17 s3B_18 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_19 s3B_18 s3B_19 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS3B_20 s3B_19 s3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_1 vdd s4A_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_2 s4A_1 s4A_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_3 s4A_2 s4A_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_4 s4A_3 s4A_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_5 s4A_4 s4A_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_6 s4A_5 s4A_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_7 s4A_6 s4A_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_8 s4A_7 s4A_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_9 s4A_8 s4A_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_10 s4A_9 s4A_10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_11 s4A_10 s4A_11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_12 s4A_11 s4A_12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_13 s4A_12 s4A_13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_14 s4A_13 s4A_14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_15 s4A_14 s4A_15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_16 s4A_15 s4A_16 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_17 s4A_16 s4A_17 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_18 s4A_17 s4A_18 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_19 s4A_18 s4A_19 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4A_20 s4A_19 s4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_1 vdd s4B_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_2 s4B_1 s4B_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_3 s4B_2 s4B_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_4 s4B_3 s4B_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_5 s4B_4 s4B_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_6 s4B_5 s4B_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_7 s4B_6 s4B_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_8 s4B_7 s4B_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_9 s4B_8 s4B_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_10 s4B_9 s4B_10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_11 s4B_10 s4B_11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_12 s4B_11 s4B_12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_13 s4B_12 s4B_13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_14 s4B_13 s4B_14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_15 s4B_14 s4B_15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_16 s4B_15 s4B_16 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_17 s4B_16 s4B_17 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_18 s4B_17 s4B_18 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_19 s4B_18 s4B_19 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRS4B_20 s4B_19 s4 vss sky130_fd_pr__res_high_po w=0.69 l=20

* array dummies, two rows and both ends of every row, ends and body on vss
XRSD1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD2 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD3 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD4 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD5 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD6 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD7 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD8 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD9 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD10 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD11 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD12 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD13 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD14 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD15 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD16 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD17 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD18 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD19 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD20 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD21 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD22 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD23 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD24 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD25 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD26 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD27 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD28 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD29 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD30 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD31 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD32 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD33 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD34 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD35 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD36 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD37 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD38 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD39 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD40 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD41 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD42 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD43 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD44 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD45 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD46 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD47 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD48 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD49 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD50 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD51 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD52 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD53 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD54 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD55 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD56 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD57 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD58 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD59 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD60 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD61 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD62 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD63 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD64 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD65 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD66 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD67 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD68 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD69 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD70 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD71 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD72 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD73 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD74 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD75 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD76 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD77 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD78 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD79 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD80 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD81 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD82 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD83 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD84 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD85 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD86 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD87 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD88 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD89 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD90 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD91 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD92 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD93 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD94 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD95 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD96 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD97 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD98 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD99 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD100 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD101 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD102 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD103 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD104 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD105 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD106 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD107 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD108 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD109 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD110 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD111 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD112 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD113 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD114 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD115 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD116 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD117 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD118 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD119 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD120 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD121 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD122 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD123 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD124 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD125 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD126 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD127 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD128 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD129 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD130 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD131 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD132 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD133 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD134 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD135 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD136 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD137 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD138 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD139 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD140 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD141 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD142 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD143 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD144 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD145 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD146 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD147 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD148 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD149 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD150 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD151 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD152 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD153 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD154 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD155 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD156 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD157 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD158 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD159 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD160 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD161 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD162 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD163 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD164 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD165 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD166 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD167 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRSD168 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20

* mirror units, one common-centroid array
* 120 um2 a unit for the non-PTAT budget. L=8 rather than a wider L=4 unit holds gm/ID to 8
* (2.9 uA, tt), which took M3 against M1 and M2 to 0.30% sigma where W=30 L=4 gave 0.34%
* (30 samples, schematic, single strings of degeneration).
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

* vref cascode, 45% width
* Below about 1.3 V the cascodes leave saturation. MC1 and MC2 hold their drains about 86 mV
* above vref's (va against vref), so M1 and M2 lose current before M3 and the loop drives Vref
* high near 1.2 V. The narrower MC3 raises d3 with them: 7.2 mV above final on a 1 ms ramp at
* W=6 and 5.2 mV at W=4.5 (tt, extracted). It also leaves M3 less Vsd than M1 and M2, which
* tilts Vref, and PSRR at 1 kHz at sf falls to 50 dB (extracted; 48 dB at W=4).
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
