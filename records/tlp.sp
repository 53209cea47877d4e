* tlp: one TLP point, pad positive, ground grounded, written out by records/tlp.py
.include @HEADER@
.include @NETLIST@
@PAD_UNDER_TEST@

rfloat vdd 0 1g

* TLP, 10 ns edges, 100 ns top, behind 50 ohm
vtlp source 0 pwl(0 0 10n @SOURCE_V@ 110n @SOURCE_V@ 120n 0)
rtlp source pad 50

.control
save v(pad) v(vdd) v(core) i(vtlp)
tran 20p 150n
if time[length(time) - 1] lt 150n
  quit 1
end

* plateau averages and run peaks
meas tran delivered avg i(vtlp) from=90n to=110n
meas tran pad avg v(pad) from=90n to=110n
meas tran supply avg v(vdd) from=90n to=110n
meas tran supply_peak max v(vdd)
meas tran core_peak max v(core)
let current_a = -delivered
echo "current_a = $&current_a"
echo "pad_v = $&pad"
echo "supply_v = $&supply"
echo "supply_peak_v = $&supply_peak"
echo "core_v = $&core_peak"
.endc
.end
