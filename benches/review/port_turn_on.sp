sibvref vref disturbance at the test port's turn-on
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/released.inc
.options method=gear

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

* port pins from the 1.8 V domain with 2 ns edges through 1 kOhm
* Channel 3 is selected at 20 us and the port turned on at 21 us.
Vtp_en tp_en_drive 0 pwl(0 0 21u 0 21.002u {vdd})
Vtp_sel0 tp_sel0_drive 0 pwl(0 0 20u 0 20.002u {vdd})
Vtp_sel1 tp_sel1_drive 0 pwl(0 0 20u 0 20.002u {vdd})
Vtp_sel2 tp_sel2_drive 0 dc 0
Rtp_en tp_en_drive tp_en 1k
Rtp_sel0 tp_sel0_drive tp_sel0 1k
Rtp_sel1 tp_sel1_drive tp_sel1 1k
Rtp_sel2 tp_sel2_drive tp_sel2 1k

.control
save v(vref) v(tp_out) v(xdut.xopen.vs) v(xdut.xopen.va)
tran 10n 200u

* check that the loop regulates with the port off and on
let loop_error = v(xdut.xopen.vs) - v(xdut.xopen.va)
meas tran loop_off find loop_error at=19u
meas tran loop_on find loop_error at=199u
meas tran diode_off find v(xdut.xopen.va) at=19u
let loop_error_mv = (abs(loop_off) + abs(loop_on) + abs(abs(loop_off) - abs(loop_on))) / 2 * 1000
if loop_error_mv > 5 | diode_off < 0.3
  echo "loop_check: vs - va reaches $&loop_error_mv mV and va is $&diode_off V, so the loop does not regulate"
  quit 3
end

* largest excursion either way from the selection on, and the shift once settled
meas tran vref_off avg v(vref) from=10u to=20u
meas tran vref_high max v(vref) from=20u to=199.9u
meas tran vref_low min v(vref) from=20u to=199.9u
meas tran vref_on avg v(vref) from=190u to=199.9u
meas tran port_out find v(tp_out) at=199.9u
let rise = vref_high - vref_off
let fall = vref_off - vref_low
let excursion_mv = (rise + fall + abs(rise - fall)) / 2 * 1000
let rise_mv = rise * 1000
let fall_mv = fall * 1000
let shift_uv = (vref_on - vref_off) * 1e6
let track_error_mv = (port_out - vref_on) * 1000
echo "excursion_mv = $&excursion_mv"
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "shift_uv = $&shift_uv"
echo "track_error_mv = $&track_error_mv"

* recovery from the turn-on
* Settling is taken to the port-on level, because leakage into the port's input at 125 C
* shifts vref by about 0.1 mV for as long as the port stays on.
let deviation = v(vref) - vref_on
let window = (time ge 21u) & (time lt 199.9u)
wrdata port_turn_on.txt deviation window
.endc
.end
