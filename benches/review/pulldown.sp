sibvref start-up pull-down against the amplifier's second stage at full drive
.include $ROOT/ip/sibvref_core.spice
Vdd vdd 0 {vdd}

* amplifier driven hard toward a high vg: vs above va drives o1 low and the second-stage PMOS
* fully on, the largest pull-up that it can make on vg
Vva va 0 0.3
Vvs vs 0 0.9
Xea vdd 0 va vs vg vt sibvref_ea

* tail bias from a tail-unit diode fed with its nominal 1 uA
XMT vt vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ibias vt 0 1u

* start-up with no sense current, so its detector holds the pull-down on
Xstartup vdd 0 sense vg sibvref_startup
Rsense sense 0 1k

.control
op
let vg_v = v(vg)
let mirror_vsg_v = v(vdd) - v(vg)
let idd_ua = -i(vdd) * 1e6
echo "vg_v = $&vg_v"
echo "mirror_vsg_v = $&mirror_vsg_v"
echo "idd_ua = $&idd_ua"
.endc
.end
