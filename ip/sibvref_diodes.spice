* sibvref diode array

.subckt sibvref_diodes va ve2 vtemp vss

* Q1, centre of the 3x3 array
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, eight units around Q1 for the ln 8 of the PTAT term
XQ2a vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q3, temperature sensor unit in the dummy ring
XQ3 vss vss vtemp sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring of the 5x5 array, emitters on the base
XQD1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD4 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD5 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD6 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD7 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD8 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends sibvref_diodes
