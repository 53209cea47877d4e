* mode: the whole cell under one TLP stress mode, written out by benches/modes.py
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/rail_clamp.spice
.include @ROOT@/cells/ain_pad.spice

xdut pad core vdd vss ain_pad
xinput vdd core vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41

* TLP on the stressed pin, 76.5 V behind 50 ohm, 10 ns edges, 100 ns top
vtlp source 0 pwl(0 0 10n @SIGN@76.5 110n @SIGN@76.5 120n 0)
rtlp source @STRESSED@ 50
vtie @GROUNDED@ 0 0

* unstressed pin on the tester
@FLOATING@

.include @ROOT@/benches/kit_diodes.inc

.control
tran 20p 150n
if time[length(time) - 1] lt 150n
  quit 1
end
let swing = vecmax(abs(v(vdd) - v(vss)))
meas tran delivered avg i(vtlp) from=90n to=110n
* positive only for current that flows with the pulse
meas tran top avg v(source) from=90n to=110n
let current_a = -delivered*top/abs(top)
echo "current_a = $&current_a"
echo "supply_v = $&swing"
.endc
.end
