sibvref start-up coverage with the mirror gate forced
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc

* The amplifier output vgo is left open and the mirror gate is driven, so the start-up
* pull-down current is the current that the forcing source delivers. Vforce sets vdd - vg.
Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out vgo vg tp_out sibvref_open
Vforce vdd vg dc 0
Rgo vgo 0 1g

.control
dc Vforce 0 1.3 5m
let share = v(vref) / 0.6
let error = v(xdut.vs) - v(xdut.va)
let pull = i(vforce)
wrdata forced_vg.txt share error pull
.endc
.end
