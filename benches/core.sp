sibvref core alone at trim code 7
.include $ROOT/ip/sibvref_core.spice
.include $ROOT/ip/sibvref_startup.spice
Vdd vdd 0 {vdd}

* core with the tap of code 7 sensed directly, its start-up and the output capacitor
Xcore vdd 0 va t7 ve2 vref vtemp vg vg vt sense t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sibvref_core
Xstartup vdd 0 sense vg sibvref_startup

* start the op with the start-up released, as benches/released.inc does
.nodeset v(xstartup.det)=0

XCOUT1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCOUT2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCOUT3 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCOUT4 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
Cload_vref vref 0 2p
Cload_vtemp vtemp 0 2p

.control
op

* check that the loop regulates
let loop_error_mv = (v(t7) - v(va)) * 1000
let diode_v = v(va)
if abs(loop_error_mv) > 5 | diode_v < 0.3
  echo "loop_check: vs - va is $&loop_error_mv mV and va $&diode_v V, so the loop does not regulate"
  quit 3
end

let vref_mv = v(vref) * 1000
let vtemp_mv = v(vtemp) * 1000
let idd_ua = -i(vdd) * 1e6
echo "vref_mv = $&vref_mv"
echo "vtemp_mv = $&vtemp_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
