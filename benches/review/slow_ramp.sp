sibvref start-up from a 10 ms supply ramp, port off
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0

* supply through 10 Ohm, at its full value in the op
Vdd supply 0 dc {vdd} pwl(0 0 10m {vdd})
Rsupply supply vdd 10
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc
.include $ROOT/benches/released.inc

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

* integrate with Gear, as in the start-up benches
.options method=gear

* Start the op near the regulating point. Without a guess the op's stepping can fail and fall
* back to the zero-current point, which the regulation check then rejects.
.nodeset v(vref)=0.6 v(xdut.xopen.va)=0.7 v(xdut.xopen.vs)=0.7

* Hold the same nodes at zero at the start of the ramp. A uic transient starts from the
* nodesets too, which would carry the core past its start-up.
.ic v(vref)=0 v(xdut.xopen.va)=0 v(xdut.xopen.vs)=0

.control
op
wrdata operating_point.txt v(vref) v(xdut.xopen.va) v(xdut.xopen.vs)

tran 2u 10.3m uic
wrdata supply_event.txt v(vdd) v(vref) v(xdut.xopen.va) v(xdut.xopen.vs)
.endc
.end
