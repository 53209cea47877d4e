* pad_cap: capacitance the cell adds to the pad at 1 MHz, from 0 V to the supply
.include $ROOT/benches/pad_under_test.inc

vpad pad 0 dc {vdd/2} ac 1

* the input device alone, as the pad would see it without the cell
xbare vdd bare vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41
vbare bare 0 dc {vdd/2} ac 1

vsupply vdd 0 {vdd}

.control
* The bare device follows the pad level, because the input gate does. The
* middle step is half the supply, where the stretch row is judged.
let supply = @vsupply[dc]
foreach step 0 1 2 3 4 5 6
  let level = supply*$step/6
  alter vpad dc = $&level
  alter vbare dc = $&level
  ac lin 1 1meg 1meg
  let with_cell = -imag(i(vpad))/(2*pi*1e6)
  let without_cell = -imag(i(vbare))/(2*pi*1e6)
  let added = real((with_cell - without_cell)*1e12)
  echo "pad_v_$step = $&level"
  echo "added_pf_$step = $&added"
  if $step eq 3
    set added_pf = $&added
  end
end
echo "added_pf = $added_pf"
.endc
.end
