* sibvref resistor array
* Written by ip/make_resistors.py; edit the script, not this file.

.subckt sibvref_resistors va vb ve2 vref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss

* R2A, CTAT branch of Q1, 43 units for k = 21/43
XR2A1 va R2A_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A2 R2A_1 R2A_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A3 R2A_2 R2A_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A4 R2A_3 R2A_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A5 R2A_4 R2A_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A6 R2A_5 R2A_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A7 R2A_6 R2A_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A8 R2A_7 R2A_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A9 R2A_8 R2A_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A10 R2A_9 R2A_10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A11 R2A_10 R2A_11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A12 R2A_11 R2A_12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A13 R2A_12 R2A_13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A14 R2A_13 R2A_14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A15 R2A_14 R2A_15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A16 R2A_15 R2A_16 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A17 R2A_16 R2A_17 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A18 R2A_17 R2A_18 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A19 R2A_18 R2A_19 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A20 R2A_19 R2A_20 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A21 R2A_20 R2A_21 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A22 R2A_21 R2A_22 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A23 R2A_22 R2A_23 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A24 R2A_23 R2A_24 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A25 R2A_24 R2A_25 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A26 R2A_25 R2A_26 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A27 R2A_26 R2A_27 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A28 R2A_27 R2A_28 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A29 R2A_28 R2A_29 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A30 R2A_29 R2A_30 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A31 R2A_30 R2A_31 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A32 R2A_31 R2A_32 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A33 R2A_32 R2A_33 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A34 R2A_33 R2A_34 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A35 R2A_34 R2A_35 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A36 R2A_35 R2A_36 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A37 R2A_36 R2A_37 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A38 R2A_37 R2A_38 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A39 R2A_38 R2A_39 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A40 R2A_39 R2A_40 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A41 R2A_40 R2A_41 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A42 R2A_41 R2A_42 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2A43 R2A_42 vss vss sky130_fd_pr__res_high_po w=0.69 l=20

* R2B, CTAT branch of Q2, 43 units
XR2B1 vb R2B_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B2 R2B_1 R2B_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B3 R2B_2 R2B_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B4 R2B_3 R2B_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B5 R2B_4 R2B_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B6 R2B_5 R2B_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B7 R2B_6 R2B_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B8 R2B_7 R2B_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B9 R2B_8 R2B_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B10 R2B_9 R2B_10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B11 R2B_10 R2B_11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B12 R2B_11 R2B_12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B13 R2B_12 R2B_13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B14 R2B_13 R2B_14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B15 R2B_14 R2B_15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B16 R2B_15 R2B_16 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B17 R2B_16 R2B_17 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B18 R2B_17 R2B_18 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B19 R2B_18 R2B_19 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B20 R2B_19 R2B_20 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B21 R2B_20 R2B_21 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B22 R2B_21 R2B_22 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B23 R2B_22 R2B_23 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B24 R2B_23 R2B_24 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B25 R2B_24 R2B_25 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B26 R2B_25 R2B_26 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B27 R2B_26 R2B_27 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B28 R2B_27 R2B_28 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B29 R2B_28 R2B_29 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B30 R2B_29 R2B_30 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B31 R2B_30 R2B_31 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B32 R2B_31 R2B_32 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B33 R2B_32 R2B_33 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B34 R2B_33 R2B_34 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B35 R2B_34 R2B_35 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B36 R2B_35 R2B_36 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B37 R2B_36 R2B_37 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B38 R2B_37 R2B_38 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B39 R2B_38 R2B_39 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B40 R2B_39 R2B_40 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B41 R2B_40 R2B_41 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B42 R2B_41 R2B_42 vss sky130_fd_pr__res_high_po w=0.69 l=20
XR2B43 R2B_42 vss vss sky130_fd_pr__res_high_po w=0.69 l=20

* Rref, 21 units for about 2.9 uA at 0.600 V
XRREF1 vref RREF_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF2 RREF_1 RREF_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF3 RREF_2 RREF_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF4 RREF_3 RREF_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF5 RREF_4 RREF_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF6 RREF_5 RREF_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF7 RREF_6 RREF_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF8 RREF_7 RREF_8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF9 RREF_8 RREF_9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF10 RREF_9 RREF_10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF11 RREF_10 RREF_11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF12 RREF_11 RREF_12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF13 RREF_12 RREF_13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF14 RREF_13 RREF_14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF15 RREF_14 RREF_15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF16 RREF_15 RREF_16 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF17 RREF_16 RREF_17 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF18 RREF_17 RREF_18 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF19 RREF_18 RREF_19 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF20 RREF_19 RREF_20 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRREF21 RREF_20 vss vss sky130_fd_pr__res_high_po w=0.69 l=20

* trim string, 24 units, the upper 16 nodes carrying the taps
XRT1 ts_1 ts vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT2 ts_2 ts_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT3 ts_3 ts_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT4 ts_4 ts_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT5 ts_5 ts_4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT6 ts_6 ts_5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT7 ts_7 ts_6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT8 t15 ts_7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT9 t14 t15 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT10 t13 t14 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT11 t12 t13 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT12 t11 t12 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT13 t10 t11 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT14 t9 t10 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT15 t8 t9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT16 t7 t8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT17 t6 t7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT18 t5 t6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT19 t4 t5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT20 t3 t4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT21 t2 t3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT22 t1 t2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT23 t0 t1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRT24 vb t0 vss sky130_fd_pr__res_high_po w=0.69 l=20

* trim shunt, 2 units across the string for a step of about 0.5% of R_low
XRP1 vb ts vss sky130_fd_pr__res_high_po w=0.69 l=20
XRP2 vb ts vss sky130_fd_pr__res_high_po w=0.69 l=20

* main part of R_low, 4 units
XRM1 ts RM_1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRM2 RM_1 RM_2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRM3 RM_2 RM_3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRM4 RM_3 ve2 vss sky130_fd_pr__res_high_po w=0.69 l=20

* dummies, a full row above and below, two columns at each end of every row and the spare places
XRD1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD2 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD3 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD4 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD5 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD6 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD7 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD8 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD9 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD10 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD11 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD12 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD13 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD14 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD15 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD16 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD17 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD18 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD19 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD20 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD21 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD22 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD23 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD24 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD25 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD26 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD27 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD28 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD29 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD30 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD31 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD32 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD33 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD34 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD35 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD36 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD37 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD38 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD39 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD40 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD41 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD42 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD43 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD44 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD45 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD46 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD47 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD48 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD49 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD50 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD51 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD52 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD53 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD54 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD55 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD56 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD57 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD58 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD59 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD60 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD61 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD62 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD63 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD64 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD65 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD66 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD67 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD68 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD69 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD70 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD71 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD72 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD73 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD74 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD75 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD76 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD77 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD78 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD79 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD80 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD81 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD82 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD83 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD84 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD85 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD86 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD87 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD88 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD89 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD90 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD91 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD92 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD93 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD94 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD95 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD96 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD97 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD98 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD99 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD100 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD101 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD102 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD103 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD104 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD105 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD106 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD107 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD108 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD109 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD110 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD111 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD112 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD113 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD114 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD115 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD116 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD117 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD118 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=20

.ends sibvref_resistors
