* dio_shoot: shoot-through charge of the final stage per output edge, DS high, 15 pF
.include $ROOT/benches/dio_core.inc

xdut pad a oe ds ie pu pd y vdd 0 dio_pad
xload y vdd 0 dio_core_load
vsupply vdd 0 {vdd}
cpad pad 0 15p

* one rising edge of PAD at 2 ns and one falling edge at 17 ns
xbuffer_a a_core a vdd 0 dio_core_buffer
xbuffer_oe oe_core oe vdd 0 dio_core_buffer
xbuffer_ds ds_core ds vdd 0 dio_core_buffer
va a_core 0 pwl(0 0 2n 0 2.1n {vdd} 17n {vdd} 17.1n 0)
voe oe_core 0 {vdd}
vds ds_core 0 {vdd}
vie ie 0 {vdd}
vpu pu 0 0
vpd pd 0 0

.include $ROOT/benches/dio_pad.inc

.control
save vdd pad xdut.vdd_stage xdut.vss_stage
tran 20p 32n

meas tran supply avg v(vdd) from=0 to=32n
let half = supply/2

* each edge must reach PAD's 50 % point within its window
let rise_at = 0
let fall_at = 0
meas tran rise_at when v(pad)=$&half rise=1 from=1n to=16n
meas tran fall_at when v(pad)=$&half fall=1 from=16n to=31n

* strap currents from their drops, with the lumps' resistance read from the
* instances, flowing from VDD into the stage and from the stage into VSS
* (VSS is ground here)
let strap_vdd_ohm = @r.xdut.rstrap_driver_vdd[resistance]
let strap_vss_ohm = @r.xdut.rstrap_driver_vss[resistance]
let current_vdd = (v(vdd) - v(xdut.vdd_stage))/strap_vdd_ohm
let current_vss = v(xdut.vss_stage)/strap_vss_ohm

* the smaller of the two at every instant, and only where both flow from
* VDD to VSS, because gate and junction charge can briefly reverse either
* one and must not cancel a real overlap
let smaller = (current_vdd + current_vss - abs(current_vdd - current_vss))/2
let through = (smaller + abs(smaller))/2
meas tran charge_rise integ through from=1n to=16n
meas tran charge_fall integ through from=16n to=31n

* share of the load's C VDD, with the load read from its instance
let load_pc = @cpad[capacitance]*supply*1e12
let shoot_rise_pc = charge_rise*1e12
let shoot_fall_pc = charge_fall*1e12
let shoot_rise_pct = 100*shoot_rise_pc/load_pc
let shoot_fall_pct = 100*shoot_fall_pc/load_pc
if rise_at > 0
  echo "shoot_rise_pc = $&shoot_rise_pc"
  echo "shoot_rise_pct = $&shoot_rise_pct"
end
if fall_at > 0
  echo "shoot_fall_pc = $&shoot_fall_pc"
  echo "shoot_fall_pct = $&shoot_fall_pct"
end

* the worse edge, for the row
let shoot_pct = (shoot_rise_pct + shoot_fall_pct + abs(shoot_rise_pct - shoot_fall_pct))/2
if rise_at > 0
if fall_at > 0
  echo "shoot_pct = $&shoot_pct"
end
end
.endc
.end
