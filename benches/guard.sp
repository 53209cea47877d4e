* guard: CORE above VDD with 1 mA forced into PAD through R_ser
xdut pad core guard_vdd 0 secondary_guard

* d_up's own contacts, 4.1 ohm, which extraction leaves out and cells/ain_pad.spice lumps
rcontact_guard_up vdd guard_vdd 4.1

* gate load only: drain, source and body on VDD
xinput vdd core vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=20 as=20 pd=41 ps=41

vvdd vdd 0 {vdd}

* 1 mA into PAD, ramped in over 1 us and held. The figure is taken from the
* settled transient, because a failed operating point would silently become a
* transient one.
ipad 0 sense pwl(0 0 1u 1m 3u 1m)
vsense sense pad 0

.include $ROOT/benches/kit_diodes.inc

.control
save pad core vdd vsense#branch
tran 10n 3u
meas tran forced avg i(vsense) from=2u to=3u
meas tran core_mean avg v(core) from=2u to=3u
meas tran vdd_mean avg v(vdd) from=2u to=3u
let current_a = forced
let core_over_vdd_v = core_mean - vdd_mean
echo "current_a = $&current_a"
if current_a ge 0.99e-3
  echo "core_over_vdd_v = $&core_over_vdd_v"
end
.endc
.end
