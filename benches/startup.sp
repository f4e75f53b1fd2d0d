sibvref start-up from a 10 us supply ramp, port off
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0
Vdd vdd 0 pwl(0 0 10u {vdd})
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

.control
tran 0.2u 300u uic
meas tran idd_avg avg i(vdd) from=250u to=300u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
wrdata startup.txt v(vref)
.endc
.end
