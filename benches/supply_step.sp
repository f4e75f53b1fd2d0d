sibvref supply step of 100 mV with 1 us edges, port off
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0

* step toward the middle of the supply range, so that every corner stays inside 1.62 to 1.98 V
* after the step, plus the 100 mV
.param step = {vdd > 1.9 ? -0.1 : 0.1}
Vdd supply 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 21u {vdd+step} 120u {vdd+step} 121u {vdd} 220u {vdd})
Rsupply supply vdd 10
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc
.include $ROOT/benches/released.inc

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

.options method=gear

.control
op

* check that the loop regulates
let loop_error_mv = (v(xdut.xopen.vs) - v(xdut.xopen.va)) * 1000
let diode_v = v(xdut.xopen.va)
if abs(loop_error_mv) > 5 | diode_v < 0.3
  echo "loop_check: vs - va is $&loop_error_mv mV and va $&diode_v V, so the loop does not regulate"
  quit 3
end

* start from the operating point, and take Vref just before the step as the reference
tran 20n 220u 0 50n
meas tran vref_start find v(vref) at=19u
let deviation = (v(vref) - vref_start) * 1000
meas tran rise_high max deviation from=20u to=120u
meas tran rise_low min deviation from=20u to=120u
meas tran fall_high max deviation from=120u to=220u
meas tran fall_low min deviation from=120u to=220u
meas tran drift_high max deviation from=0 to=19u
meas tran drift_low min deviation from=0 to=19u
let rise_mv = max(abs(rise_high), abs(rise_low))
let fall_mv = max(abs(fall_high), abs(fall_low))
let excursion_mv = max(rise_mv, fall_mv)
let drift_mv = max(abs(drift_high), abs(drift_low))
echo "excursion_mv = $&excursion_mv"
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "drift_mv = $&drift_mv"
wrdata supply_step.txt v(vdd) v(vref)
.endc
.end
