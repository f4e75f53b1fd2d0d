sibvref test port: Vref shift and channel tracking
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/released.inc

* port pins from the 1.8 V domain with 2 ns edges through 1 kOhm
* channel 3 at 79 us, port on at 80 us, then channels 0, 1, 2, 4 and 5, port off at 440 us
Vtp_en tp_en_drive 0 pwl(0 0 80u 0 80.002u {vdd} 440u {vdd} 440.002u 0)
Vtp_sel0 tp_sel0_drive 0 pwl(0 0 79u 0 79.002u {vdd} 200u {vdd} 200.002u 0 240u 0 240.002u {vdd} 280u {vdd} 280.002u 0 360u 0 360.002u {vdd})
Vtp_sel1 tp_sel1_drive 0 pwl(0 0 79u 0 79.002u {vdd} 200u {vdd} 200.002u 0 280u 0 280.002u {vdd} 320u {vdd} 320.002u 0)
Vtp_sel2 tp_sel2_drive 0 pwl(0 0 320u 0 320.002u {vdd})
Rtp_en tp_en_drive tp_en 1k
Rtp_sel0 tp_sel0_drive tp_sel0 1k
Rtp_sel1 tp_sel1_drive tp_sel1 1k
Rtp_sel2 tp_sel2_drive tp_sel2 1k

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

.control
tran 100n 480u

* check that the loop regulates before and after the port turns on
let loop_error = v(xdut.xopen.vs) - v(xdut.xopen.va)
meas tran loop_off find loop_error at=79u
meas tran loop_on find loop_error at=199u
meas tran diode_on find v(xdut.xopen.va) at=199u
let loop_error_mv = (abs(loop_off) + abs(loop_on) + abs(abs(loop_off) - abs(loop_on))) / 2 * 1000
if loop_error_mv > 5 | diode_on < 0.3
  echo "loop_check: vs - va reaches $&loop_error_mv mV and va is $&diode_on V, so the loop does not regulate"
  quit 3
end

* Vref shift: port off against port on with Vref selected
meas tran vref_off avg v(vref) from=70u to=79u
meas tran vref_on avg v(vref) from=190u to=200u
let shift_uv = abs(vref_on - vref_off) * 1e6
echo "shift_uv = $&shift_uv"

* high impedance with the port off, before and after
meas tran out_before find v(tp_out) at=78u
meas tran out_after find v(tp_out) at=479u
let off_level_mv = (abs(out_before) + abs(out_after) + abs(abs(out_before) - abs(out_after))) / 2 * 1000
echo "off_level_mv = $&off_level_mv"

* tracking at the end of each channel's slot
let d_vref = v(tp_out) - v(vref)
let d_va = v(tp_out) - v(xdut.xopen.va)
let d_vs = v(tp_out) - v(xdut.xopen.vs)
let d_ve2 = v(tp_out) - v(xdut.xopen.ve2)
let d_vtemp = v(tp_out) - v(vtemp)
meas tran err_vref find d_vref at=199u
meas tran err_va find d_va at=239u
meas tran err_vs find d_vs at=279u
meas tran err_ve2 find d_ve2 at=319u
meas tran err_vtemp find d_vtemp at=359u
meas tran err_swap find d_vref at=439u
* worst of the six readings, with max(x, y) = (x + y + |x - y|) / 2
let e1 = abs(err_vref)
let e2 = abs(err_va)
let e3 = abs(err_vs)
let e4 = abs(err_ve2)
let e5 = abs(err_vtemp)
let e6 = abs(err_swap)
let w12 = (e1 + e2 + abs(e1 - e2)) / 2
let w34 = (e3 + e4 + abs(e3 - e4)) / 2
let w56 = (e5 + e6 + abs(e5 - e6)) / 2
let w1234 = (w12 + w34 + abs(w12 - w34)) / 2
let track_error_mv = (w1234 + w56 + abs(w1234 - w56)) / 2 * 1000
let swap_mean_uv = (err_vref + err_swap) / 2 * 1e6
echo "track_error_mv = $&track_error_mv"
echo "swap_mean_uv = $&swap_mean_uv"
.endc
.end
