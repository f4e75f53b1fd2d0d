sibvref non-PTAT errors under mismatch: amplifier offset, its drift and the mirror ratio
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc
.include $ROOT/benches/released.inc

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

.control
* solve cold, at 27 C and hot with one mismatch draw
* Each point starts from the last, so each one is checked for regulation.
set temp = -40
op
let loop_error_mv = (v(xdut.xopen.vs) - v(xdut.xopen.va)) * 1000
let diode_v = v(xdut.xopen.va)
if abs(loop_error_mv) > 5 | diode_v < 0.3
  echo "loop_check: vs - va is $&loop_error_mv mV and va $&diode_v V at -40 C, so the loop does not regulate"
  quit 3
end
let offset = (v(xdut.xopen.vs) - v(xdut.xopen.va)) * 1e6
let vref_now = v(vref) * 1000
set offset_cold = "$&offset"
set vref_cold = "$&vref_now"

set temp = 27
op
let loop_error_mv = (v(xdut.xopen.vs) - v(xdut.xopen.va)) * 1000
let diode_v = v(xdut.xopen.va)
if abs(loop_error_mv) > 5 | diode_v < 0.3
  echo "loop_check: vs - va is $&loop_error_mv mV and va $&diode_v V at 27 C, so the loop does not regulate"
  quit 3
end
let offset = (v(xdut.xopen.vs) - v(xdut.xopen.va)) * 1e6
let vref_now = v(vref) * 1000
set offset_room = "$&offset"
set vref_room = "$&vref_now"
let m1 = @m.xdut.xopen.xcore.xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let m2 = @m.xdut.xopen.xcore.xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let m3 = @m.xdut.xopen.xcore.xmirror.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let ratio3 = (2 * m3 / (m1 + m2) - 1) * 100
let ratio21 = (m2 / m1 - 1) * 100
set ratio3_room = "$&ratio3"
set ratio21_room = "$&ratio21"

set temp = 125
op
let loop_error_mv = (v(xdut.xopen.vs) - v(xdut.xopen.va)) * 1000
let diode_v = v(xdut.xopen.va)
if abs(loop_error_mv) > 5 | diode_v < 0.3
  echo "loop_check: vs - va is $&loop_error_mv mV and va $&diode_v V at 125 C, so the loop does not regulate"
  quit 3
end
let offset = (v(xdut.xopen.vs) - v(xdut.xopen.va)) * 1e6
let vref_now = v(vref) * 1000
set offset_hot = "$&offset"
set vref_hot = "$&vref_now"

* report the 27 C point and the change from -40 to 125 C
let offset_uv = $offset_room
let drift_uv = $offset_hot - $offset_cold
let vref_mv = $vref_room
let vref_drift_mv = $vref_hot - $vref_cold
let ratio3_pct = $ratio3_room
let ratio21_pct = $ratio21_room
echo "offset_uv = $&offset_uv"
echo "drift_uv = $&drift_uv"
echo "vref_mv = $&vref_mv"
echo "vref_drift_mv = $&vref_drift_mv"
echo "ratio3_pct = $&ratio3_pct"
echo "ratio21_pct = $&ratio21_pct"
.endc
.end
