sibvref vref sampled by an ADC
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc
.include $ROOT/benches/released.inc
.options method=gear

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

* sampling switch and 2 pF sample capacitor
Xsample_n vref phi sample 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsample_p vref phi_b sample vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xreset sample rst 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcsample sample 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* switch gates from the 1.8 V domain with 1 ns edges through 1 kOhm
* One conversion at 20 us, then 1 MS/s from 220 us to the end. In each conversion the
* capacitor is reset for 0.4 us and connected to vref for 0.5 us.
Vrst_single rst_single 0 pwl(0 0 20u 0 20.001u {vdd} 20.4u {vdd} 20.401u 0)
Vrst_stream rst_drive rst_single pulse(0 {vdd} 220u 1n 1n 0.399u 1u)
Vphi_single phi_single 0 pwl(0 0 20.45u 0 20.451u {vdd} 20.95u {vdd} 20.951u 0)
Vphi_stream phi_drive phi_single pulse(0 {vdd} 220.45u 1n 1n 0.499u 1u)
Vphi_b_single phi_b_single 0 pwl(0 {vdd} 20.45u {vdd} 20.451u 0 20.95u 0 20.951u {vdd})
Vphi_b_stream phi_b_drive phi_b_single pulse(0 {-vdd} 220.45u 1n 1n 0.499u 1u)
Rrst rst_drive rst 1k
Rphi phi_drive phi 1k
Rphi_b phi_b_drive phi_b 1k

.control
save v(vref) v(sample) v(xdut.xopen.vs) v(xdut.xopen.va)
tran 10n 420u

* check that the loop regulates before the first conversion and before the stream
let loop_error = v(xdut.xopen.vs) - v(xdut.xopen.va)
meas tran loop_idle find loop_error at=19u
meas tran loop_rested find loop_error at=219u
meas tran diode_idle find v(xdut.xopen.va) at=19u
let loop_error_mv = (abs(loop_idle) + abs(loop_rested) + abs(abs(loop_idle) - abs(loop_rested))) / 2 * 1000
if loop_error_mv > 5 | diode_idle < 0.3
  echo "loop_check: vs - va reaches $&loop_error_mv mV and va is $&diode_idle V, so the loop does not regulate"
  quit 3
end

* droop at the first, the tenth and the last conversion
meas tran vref_idle avg v(vref) from=10u to=20u
meas tran low_first min v(vref) from=20.45u to=21u
meas tran low_tenth min v(vref) from=229.45u to=230u
meas tran low_150th min v(vref) from=369.45u to=370u
meas tran low_last min v(vref) from=419.45u to=420u
meas tran held_first find v(sample) at=20.95u
let first_droop_mv = (vref_idle - low_first) * 1000
let tenth_droop_mv = (vref_idle - low_tenth) * 1000
let steady_droop_mv = (vref_idle - low_last) * 1000
let steady_drift_mv = (low_150th - low_last) * 1000
let first_error_mv = (vref_idle - held_first) * 1000
let vref_idle_mv = vref_idle * 1000
echo "vref_idle_mv = $&vref_idle_mv"
echo "first_droop_mv = $&first_droop_mv"
echo "first_error_mv = $&first_error_mv"
echo "tenth_droop_mv = $&tenth_droop_mv"
echo "steady_droop_mv = $&steady_droop_mv"
echo "steady_drift_mv = $&steady_drift_mv"

* recovery after the single conversion, from the switch closing
let deviation = v(vref) - vref_idle
let window = (time ge 20.45u) & (time lt 219.9u)
wrdata adc_vref.txt deviation window
.endc
.end
