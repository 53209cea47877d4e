* dio_zap: one driver state's transient and figures, repeated by benches/dio_zap.py
.control
* @STATE@
@ALTER@

* The time step is left to the integrator up to 0.2 ns. Held at the 20 ps
* print step, the run takes six times longer and no figure moves by more
* than 1 mV.
tran 20p 150n 0 0.2n
if time[length(time) - 1] lt 150n
  quit 1
end
meas tran delivered avg i(vtlp) from=90n to=110n
meas tran top avg v(source) from=90n to=110n
let strap_vdd = v(xdut.vdd_stage) - v(vdd)
let strap_vss = v(xdut.vss_stage) - v(vss)
meas tran drop_vdd avg strap_vdd from=90n to=110n
meas tran drop_vss avg strap_vss from=90n to=110n
let conductance_vdd = 1/@r.xdut.rstrap_driver_vdd[resistance]
let conductance_vss = 1/@r.xdut.rstrap_driver_vss[resistance]

* positive only for current that flows with the pulse
let current_a = -delivered*top/abs(top)
let supply_v = vecmax(abs(v(vdd) - v(vss)))
let core_max_v = vecmax(v(xdut.core) - v(vss))
let core_min_v = vecmin(v(xdut.core) - v(vss))
let driver_share_pct = -100*(@STAGE@)/delivered
echo "current_a_@MODE@_@STATE@ = $&current_a"
echo "supply_v_@MODE@_@STATE@ = $&supply_v"
echo "core_max_v_@MODE@_@STATE@ = $&core_max_v"
echo "core_min_v_@MODE@_@STATE@ = $&core_min_v"
echo "driver_share_pct_@MODE@_@STATE@ = $&driver_share_pct"
wrdata dio_zap_@STATE@.terminals $terminals
destroy all
.endc
