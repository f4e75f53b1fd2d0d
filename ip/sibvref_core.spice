* sibvref reference core

* leaves
.include sibvref_diodes.spice
.include sibvref_resistors.spice
.include sibvref_mirror.spice
.include sibvref_ea.spice

.subckt sibvref_core vdd vss va vs ve2 vref vtemp vgo vg vt sense t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* diodes, resistors, mirror, amplifier
* The amplifier output vgo and the mirror gate vg are joined one level up, so that a testbench can break the loop there.
Xdiodes va ve2 vtemp vss sibvref_diodes
Xresistors va vb ve2 vref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss sibvref_resistors
Xmirror vdd vg va vb vref vtemp vt sense vss sibvref_mirror
Xea vdd vss va vs vgo vt sibvref_ea

.ends sibvref_core
