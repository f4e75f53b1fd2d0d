sibvref reference loop gain away from the nominal branch current
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 vos=0
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc

* reference core, tap selector and output capacitor
* A DC source in series with the amplifier's vs input moves the loop's operating point to another
* branch current while the loop stays closed, so Tian's probe at vg reads the loop there. Below
* about 85% of nominal the start-up pulls vg and the loop no longer regulates, so the sweep
* starts there. The port parts are left out, since the port is off.
Xcore vdd 0 va vs_amp ve2 vref vtemp vgo vg vt sense t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sibvref_core
Xtrim vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 trim0 trim1 trim2 trim3 vs sibvref_trim
Xstartup vdd 0 sense vg sibvref_startup

* start the op with the start-up released, as benches/released.inc does
.nodeset v(xstartup.det)=0

Vos vs_amp vs dc {vos}
XCOUT1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCOUT2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCOUT3 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCOUT4 vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Tian probe at the mirror gate
Vprobe vg vgo dc 0 ac 0
Iprobe 0 vgo dc 0 ac 0

.control
op

* read the branch current as Vref's share of 0.6 V
* Vref is the branch current times Rref, so the share needs no device name and reads the
* extracted core as well as the schematic.
let vref_mv = v(vref) * 1000
let current_share = v(vref) / 0.6
let vs_va_mv = (v(vs_amp) - v(va)) * 1000
echo "vref_mv = $&vref_mv"
echo "current_share = $&current_share"
echo "vs_va_mv = $&vs_va_mv"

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
