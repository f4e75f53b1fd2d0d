sibvref vtemp sampled by an ADC
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0
* time for which the capacitor is connected to vtemp, and the time at which its switch starts to
* open
.param t_connect=0.6u
.csparam t_open={20.45u + t_connect}
* side of the square MIM sample capacitor (um): 22.4 is 1 pF, 31.6 is 2 pF
.param c_side=22.4
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc
.include $ROOT/benches/released.inc
.options method=gear

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

* sampling switch and sample capacitor
Xsample_n vtemp phi sample 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsample_p vtemp phi_b sample vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xreset sample rst 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcsample sample 0 sky130_fd_pr__cap_mim_m3_1 w={c_side} l={c_side}

* switch gates from the 1.8 V domain with 1 ns edges through 1 kOhm
* The capacitor is reset from 20 us for 0.4 us and connected to vtemp from 20.45 us for t_connect.
Vrst rst_drive 0 pwl(0 0 20u 0 20.001u {vdd} 20.4u {vdd} 20.401u 0)
Vphi phi_drive 0 pwl(0 0 20.45u 0 20.451u {vdd} {20.45u + t_connect} {vdd} {20.451u + t_connect} 0)
Vphi_b phi_b_drive 0 pwl(0 {vdd} 20.45u {vdd} 20.451u 0 {20.45u + t_connect} 0 {20.451u + t_connect} {vdd})
Rrst rst_drive rst 1k
Rphi phi_drive phi 1k
Rphi_b phi_b_drive phi_b 1k

.control
save v(vtemp) v(sample) v(xdut.xopen.vs) v(xdut.xopen.va)
tran 1n 40u

* check that the loop regulates before the conversion and at the end
let loop_error = v(xdut.xopen.vs) - v(xdut.xopen.va)
meas tran loop_idle find loop_error at=19u
meas tran loop_end find loop_error at=39.9u
meas tran diode_idle find v(xdut.xopen.va) at=19u
let loop_error_mv = (abs(loop_idle) + abs(loop_end) + abs(abs(loop_idle) - abs(loop_end))) / 2 * 1000
if loop_error_mv > 5 | diode_idle < 0.3
  echo "loop_check: vs - va reaches $&loop_error_mv mV and va is $&diode_idle V, so the loop does not regulate"
  quit 3
end

* droop, and the errors of vtemp and of the capacitor as the switch opens
meas tran vtemp_idle avg v(vtemp) from=10u to=20u
meas tran vtemp_low min v(vtemp) from=20.45u to=21.5u
* as the switch's gate drive starts to fall, before its edge kicks either node
meas tran vtemp_open find v(vtemp) at=$&t_open
meas tran held find v(sample) at=$&t_open
let vtemp_idle_mv = vtemp_idle * 1000
let droop_mv = (vtemp_idle - vtemp_low) * 1000
let open_error_mv = (vtemp_idle - vtemp_open) * 1000
let hold_error_mv = (vtemp_idle - held) * 1000
echo "vtemp_idle_mv = $&vtemp_idle_mv"
echo "droop_mv = $&droop_mv"
echo "open_error_mv = $&open_error_mv"
echo "hold_error_mv = $&hold_error_mv"

* settling of the capacitor while the switch is closed
let deviation = v(sample) - vtemp_idle
let window = (time ge 20.45u) & (time le t_open)
wrdata adc_vtemp.txt deviation window
.endc
.end
