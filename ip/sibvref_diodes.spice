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

* Q3, temperature sensor unit beside the array
XQ3 vss vss vtemp sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummies, emitters shorted to the base
* Three stand for the ring that the drawn array will carry, which is not drawn yet.
XQD1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends sibvref_diodes
