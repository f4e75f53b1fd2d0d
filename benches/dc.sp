sibvref operating point at the default trim code
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref
.include $ROOT/benches/released.inc

.control
op

* check that the loop regulates
let loop_error_mv = (v(xdut.xopen.vs) - v(xdut.xopen.va)) * 1000
let diode_v = v(xdut.xopen.va)
if abs(loop_error_mv) > 5 | diode_v < 0.3
  echo "loop_check: vs - va is $&loop_error_mv mV and va $&diode_v V, so the loop does not regulate"
  quit 3
end

let error_pct = (v(vref) - 0.6) / 0.6 * 100
let vref_mv = v(vref) * 1000
let vtemp_mv = v(vtemp) * 1000
echo "vref_error_pct = $&error_pct"
echo "vref_mv = $&vref_mv"
echo "vtemp_mv = $&vtemp_mv"

* supply current, port off
let idd_ua = -i(Vdd) * 1e6
echo "idd_ua = $&idd_ua"

* start-up pull-down on the mirror gate, which must be off once the loop runs
let pulldown_na = @m.xdut.xopen.xstartup.xmpd.msky130_fd_pr__nfet_01v8[id] * 1e9
let detector_v = v(xdut.xopen.xstartup.det)
let sense_v = v(xdut.xopen.sense)
echo "pulldown_na = $&pulldown_na"
echo "detector_v = $&detector_v"
echo "sense_v = $&sense_v"
.endc
.end
