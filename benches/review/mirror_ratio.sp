sibvref mirror ratio of the reference branch to the amplifier branch
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc
.include $ROOT/benches/released.inc

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

.control
op

* check that the loop regulates
let loop_error_mv = (v(xdut.xopen.vs) - v(xdut.xopen.va)) * 1000
let diode_v = v(xdut.xopen.va)
if abs(loop_error_mv) > 5 | diode_v < 0.3
  echo "loop_check: vs - va is $&loop_error_mv mV and va $&diode_v V, so the loop does not regulate"
  quit 3
end

let m1 = @m.xdut.xopen.xcore.xmirror.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let m2 = @m.xdut.xopen.xcore.xmirror.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let m3 = @m.xdut.xopen.xcore.xmirror.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let ratio31_pct = (m3 / m1 - 1) * 100
let ratio21_pct = (m2 / m1 - 1) * 100
let branch_ua = abs(m1) * 1e6
echo "ratio31_pct = $&ratio31_pct"
echo "ratio21_pct = $&ratio21_pct"
echo "branch_ua = $&branch_ua"
.endc
.end
