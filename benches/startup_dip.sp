sibvref recovery from a 10 us supply dip, port off
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0 dip_level=0.5

* supply through 10 Ohm, settled at its full value, then 3 us edges around 10 us at the dip level
Vdd supply 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 13u {dip_level} 23u {dip_level} 26u {vdd})
Rsupply supply vdd 10
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc
.include $ROOT/benches/released.inc

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

* Integrate with Gear. Trapezoidal integration rings on the diode nodes va and vs while the
* loop slews, at steps down to 4 ns, and Gear gives the same settling time without it.
.options method=gear

* Start the op near the regulating point. Without a guess the op's stepping can fail and fall
* back to the zero-current point, which the regulation check then rejects.
.nodeset v(vref)=0.6 v(xdut.xopen.va)=0.7 v(xdut.xopen.vs)=0.7

.control
op
wrdata operating_point.txt v(vref) v(xdut.xopen.va) v(xdut.xopen.vs)

* start from the op, so that the reference has settled before the dip
tran 0.5u 326u
wrdata supply_event.txt v(vdd) v(vref) v(xdut.xopen.va) v(xdut.xopen.vs)
.endc
.end
