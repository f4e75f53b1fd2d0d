sibvref supply rejection at the default trim code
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

alter Vdd acmag=1
ac dec 20 10 10meg
let rejection = -db(v(vref))
wrdata psrr.txt rejection
meas ac psrr_db find rejection at=1000
meas ac psrr_10k_db find rejection at=10000
meas ac psrr_100_db find rejection at=100
meas ac psrr_100k_db find rejection at=100000
meas ac psrr_1meg_db find rejection at=1000000
meas ac psrr_worst_db min rejection from=10 to=1000000
.endc
.end
