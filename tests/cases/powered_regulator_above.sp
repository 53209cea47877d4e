* regulator set to 1.8 V, its output pulled above by an outside source
.include $ROOT/benches/regulator.inc
xsupply out 0 regulator vset=1.8
vpull out 0 1.8

.control
dc vpull 1.7 4.5 0.005
* positive when the regulator sources into the outside source
let sourced = i(vpull)
meas dc near find sourced at=1.81
meas dc far find sourced at=4.0
echo "near_a = $&near"
echo "far_a = $&far"
.endc
