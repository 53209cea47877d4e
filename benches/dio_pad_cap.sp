* dio_pad_cap: capacitance dio_pad adds to the pad at 1 MHz, driver off, from 0 V to the supply
.include $ROOT/benches/dio_core.inc
.include $ROOT/benches/dio_pad.inc

xdut pad a oe ds ie pu pd y vdd 0 dio_pad
xload y vdd 0 dio_core_load
vpad pad 0 dc {vdd/2} ac 1
vsupply vdd 0 {vdd}

* tri-stated and listening, no pull
va a 0 0
voe oe 0 0
vds ds 0 0
vie ie 0 {vdd}
vpu pu 0 0
vpd pd 0 0

.control
* The receiver's gate is part of the cell here, so the whole pad current
* counts. The middle step is half the supply.
let supply = @vsupply[dc]
foreach step 0 1 2 3 4 5 6
  let level = supply*$step/6
  alter vpad dc = $&level
  ac lin 1 1meg 1meg
  let added = real(-imag(i(vpad))/(2*pi*1e6)*1e12)
  echo "pad_v_$step = $&level"
  echo "added_pf_$step = $&added"
  if $step eq 3
    set added_pf = $&added
  end
end
echo "added_pf = $added_pf"
.endc
.end
