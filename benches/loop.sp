sibvref reference loop gain, broken at the mirror gate
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out vgo vg tp_out sibvref_open

* start the op with the start-up released, as benches/released.inc does
.nodeset v(xdut.xstartup.det)=0

* Tian probe: series voltage from the amplifier output vgo to the mirror gate vg, current into vgo
Vprobe vg vgo dc 0 ac 0
Iprobe 0 vgo dc 0 ac 0

.control
op

* check that the loop regulates
let loop_error_mv = (v(xdut.vs) - v(xdut.va)) * 1000
let diode_v = v(xdut.va)
if abs(loop_error_mv) > 5 | diode_v < 0.3
  echo "loop_check: vs - va is $&loop_error_mv mV and va $&diode_v V, so the loop does not regulate"
  quit 3
end

* inject voltage
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 10 100meg
let voltage_return = -v(vgo)/v(vg)

* inject current
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 10 100meg
* load_current flows from the driving side into the load, and the rest returns into the driver
let load_current = -i(vprobe)
let current_return = (1 - load_current)/load_current

* write both returns for the phase-margin script
let vr_re = real(ac1.voltage_return)
let vr_im = imag(ac1.voltage_return)
let cr_re = real(current_return)
let cr_im = imag(current_return)
wrdata loop.txt vr_re vr_im cr_re cr_im
.endc
.end
