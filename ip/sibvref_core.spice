* sibvref reference core

.subckt sibvref_core vdd vss va vs ve2 vref vtemp vgo vg vt sense t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* diodes, resistors, mirror, amplifier
* The amplifier output vgo and the mirror gate vg are joined one level up, so that a testbench can break the loop there.
Xdiodes va ve2 vtemp vss sibvref_diodes
Xresistors va vb ve2 vref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss sibvref_resistors
Xmirror vdd vg va vb vref vtemp vt sense vss sibvref_mirror
Xea vdd vss va vs vgo vt sibvref_ea

* wire loads, estimated from the floorplan (about 0.1 fF/um of metal 1 or 2)
* 300 um from the diode array and the resistor array to the mirror and amplifier
Cwire_va va vss 30f
Cwire_vb vb vss 30f
Cwire_ve2 ve2 vss 20f
Cwire_vtemp vtemp vss 30f
* 200 um along the mirror array
Cwire_vg vg vss 20f
Cwire_vt vt vss 20f
Cwire_vref vref vss 30f

.ends sibvref_core
