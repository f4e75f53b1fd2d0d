sibvref supply sag to 1.3 V for 100 us, port off
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0 sag_edge=1u

* supply through 10 Ohm, settled at its full value, then 100 us at 1.3 V between edges of sag_edge
Vdd supply 0 dc {vdd} pwl(0 {vdd} 10u {vdd} {10u+sag_edge} 1.3 {110u+sag_edge} 1.3 {110u+2*sag_edge} {vdd})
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

.control
op
wrdata operating_point.txt v(vref) v(xdut.xopen.va) v(xdut.xopen.vs)
wrdata outputs_op.txt v(vtemp)

* Start from the op, so that the reference has settled before the sag, and limit the step to
* 10 ns so that a cycle of the start-up's detector shows.
save v(vdd) v(vref) v(vtemp) v(xdut.xopen.va) v(xdut.xopen.vs) v(xdut.xopen.xstartup.det)
tran 0.5u 430u 0 10n
wrdata supply_event.txt v(vdd) v(vref) v(xdut.xopen.va) v(xdut.xopen.vs)
wrdata outputs.txt v(vdd) v(vtemp) v(xdut.xopen.xstartup.det)
.endc
.end
