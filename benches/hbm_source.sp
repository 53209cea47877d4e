* hbm_source: the HBM tester at 2 kV into a short
.include $ROOT/benches/hbm_tester.inc

xtester zap 0 hbm_tester level=2k
* the short, as the ammeter
vshort zap 0 0

.control
tran 20p 600n
let source_end = time[length(time) - 1]

* peak
meas tran peak max i(vshort)
meas tran t_peak max_at i(vshort)

* edges
let low = 0.1*peak
let high = 0.9*peak
let tail = 0.368*peak
meas tran t_low when i(vshort)=$&low rise=1
meas tran t_high when i(vshort)=$&high rise=1
meas tran t_tail when i(vshort)=$&tail fall=1 td=$&t_peak

* no figure from a run cut short or a pulse of the wrong sign
if source_end ge 600n and peak gt 0
  let rise_ns = (t_high - t_low)*1e9
  let decay_ns = (t_tail - t_peak)*1e9
  echo "peak_a = $&peak"
  echo "rise_ns = $&rise_ns"
  echo "decay_ns = $&decay_ns"
end
.endc
.end
