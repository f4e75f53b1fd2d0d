sibvref start-up detector's release point, detector alone
.include $ROOT/ip/sibvref_startup.spice
Vdd vdd 0 {vdd}

* sense swept as the branch current's copy would move it, mirror gate held where it sits in use
Vsense sense 0 0
Vgate vg 0 0.7
Xstartup vdd 0 sense vg sibvref_startup

.control
dc Vsense 0 1 0.001

* release where det falls through half the supply
let half = v(vdd) / 2
meas dc release_at when v(xstartup.det)=half fall=1
let release_v = release_at
echo "release_v = $&release_v"

* pull-up current and pull-down current at 0.75 V of sense, the operating point
let at_op = 750
let pullup_na = -i(Vdd)[at_op] * 1e9
let pulldown_na = -i(Vgate)[at_op] * 1e9
echo "pullup_na = $&pullup_na"
echo "pulldown_na = $&pulldown_na"
.endc
.end
