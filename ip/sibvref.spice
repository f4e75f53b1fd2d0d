* sibvref macro

.subckt sibvref vdd vss vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out
Xopen vdd vss vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out vg vg tp_out sibvref_open
.ends sibvref

* The macro with its two feedback loops brought out: the reference loop at the mirror gate
* (amplifier side vgo, mirror side vg) and the test buffer at its inverting input (tp_fb).
* sibvref closes both, and the loop and buffer testbenches break them here.
.subckt sibvref_open vdd vss vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out vgo vg tp_fb

* reference core and its start-up
Xcore vdd vss va vs ve2 vref vtemp vgo vg vt sense t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sibvref_core
Xstartup vdd vss sense vg sibvref_startup

* trim tap selector
Xtrim vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 trim0 trim1 trim2 trim3 vs sibvref_trim

* output capacitor, four plates of 9.8 pF
* 40 pF against Rref puts the output pole near 20 kHz, which filters the loop's noise
XCOUT1 vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCOUT2 vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCOUT3 vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCOUT4 vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* test port
Xtpmux vdd vss va vs ve2 vref vtemp tp_en tp_sel0 tp_sel1 tp_sel2 tp_in tp_on tp_swap sibvref_tpmux
Xtpbuf vdd vss tp_in tp_fb tp_out vt tp_on tp_swap sibvref_tpbuf

* wire loads, estimated
* 400 um from the core to the trim selector and back
Cwire_vs vs vss 40f
* 300 um from the core to the test-port multiplexer
Cwire_tp_in tp_in vss 30f

.ends sibvref_open
