* regulator set to 1.8 V, its output pulled below by an outside source
.include $ROOT/benches/regulator.inc
xsupply out 0 regulator vset=1.8
vpull out 0 1.8

.control
dc vpull 0.5 1.9 0.005
* positive when the regulator sources into the outside source
let sourced = i(vpull)
meas dc near find sourced at=1.795
meas dc far find sourced at=1.0
echo "near_a = $&near"
echo "far_a = $&far"
.endc
