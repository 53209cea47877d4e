* dio_zap: dio_pad unpowered under one TLP stress mode, written out by benches/dio_zap.py
@INCLUDES@

xdut pad a oe ds ie pu pd y vdd vss dio_pad

* Y into a core inverter on the cell's own rails
.include @ROOT@/benches/dio_core.inc
xload y vdd vss dio_core_load

* core outputs, each tied to the cell's VDD or VSS as the state sets
@TIES@

* TLP on the stressed pin, 76.5 V behind 50 ohm, 10 ns edges, 100 ns top
vtlp source 0 pwl(0 0 10n @SIGN@76.5 110n @SIGN@76.5 120n 0)
rtlp source @STRESSED@ 50
vtie @GROUNDED@ 0 0

* unstressed pin on the tester
@FLOATING@
@SHORTS@
.control
* thick-oxide terminals, from the expanded listing
listing e > dio_zap.listing
let dio_zap_saved = 0
shell python3 @ROOT@/benches/dio_zap.py saves dio_zap.listing dio_zap.saves
source dio_zap.saves
if dio_zap_saved = 0
  echo "Error: the thick-oxide terminals were not found"
  quit 1
end
@STATES@
.endc
.end
