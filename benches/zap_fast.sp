* zap_fast: 1.2 ns TLP with a 100 ps rise, pad to ground and supply to ground
.include $ROOT/cells/rail_clamp.spice
.include $ROOT/cells/ain_pad.spice

* pad positive, ground grounded
xps pad_ps core_ps vdd_ps 0 ain_pad
xinput_ps vdd_ps core_ps vdd_ps vdd_ps sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41
rfloat_ps vdd_ps 0 1g
vtlp_ps source_ps 0 pwl(0 0 0.1n 76.5 1.3n 76.5 1.4n 0)
rtlp_ps source_ps pad_ps 50

* supply positive, ground grounded
xds pad_ds core_ds vdd_ds 0 ain_pad
xinput_ds vdd_ds core_ds vdd_ds vdd_ds sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41
rfloat_ds pad_ds 0 1g
vtlp_ds source_ds 0 pwl(0 0 0.1n 76.5 1.3n 76.5 1.4n 0)
rtlp_ds source_ds vdd_ds 50

.include $ROOT/benches/kit_diodes.inc

.control
tran 10p 3n
let worst = 0
let weakest = 100
foreach mode ps ds
  meas tran supply max v(vdd_$mode)
  meas tran delivered avg i(vtlp_$mode) from=1.1n to=1.3n
  let given = -delivered
  if supply gt worst
    let worst = supply
  end
  if given lt weakest
    let weakest = given
  end
end
let current_a = weakest
echo "current_a = $&current_a"
if current_a ge 1.33
  echo "supply_peak_v = $&worst"
end
.endc
.end
