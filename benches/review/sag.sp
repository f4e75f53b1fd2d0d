sibvref supply sag to 1.3 V for 100 us, port off
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0

* supply through 10 Ohm, settled at its full value, then 10 us edges around 100 us at 1.3 V
Vdd supply 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 20u 1.3 120u 1.3 130u {vdd})
Rsupply supply vdd 10
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

* integrate with Gear, as in the start-up benches
.options method=gear

* Start the op near the regulating point. Without a guess the op's stepping can fail and fall
* back to the zero-current point, which the regulation check then rejects.
.nodeset v(vref)=0.6 v(xdut.xopen.va)=0.7 v(xdut.xopen.vs)=0.7

.control
op
wrdata operating_point.txt v(vref) v(xdut.xopen.va) v(xdut.xopen.vs)

* start from the op, so that the reference has settled before the sag
tran 0.5u 430u
wrdata supply_event.txt v(vdd) v(vref) v(xdut.xopen.va) v(xdut.xopen.vs)
.endc
.end
