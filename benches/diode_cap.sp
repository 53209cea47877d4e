* diode_cap: capacitance the primary diodes add to PAD at half supply, at 1 MHz
xdut pad vdd_well vss_well primary_diodes

* each rail through its well lump, as in the cell
rwell_up vdd_well vdd rnwell w=620 l=0.5
rwell_dn vss_well 0 r={sw_pw_rs*0.5/1240} tc1=3.531e-3 tc2=7.238e-6

vsupply vdd 0 {vdd}
vpad pad 0 dc {vdd/2} ac 1

.include $ROOT/benches/kit_diodes.inc

.control
ac lin 1 1meg 1meg
let added_pf = -imag(i(vpad))/(2*pi*1e6)*1e12
* an inductive or missing reading prints nothing, so the run fails
if added_pf gt 0
  echo "added_pf = $&added_pf"
end
.endc
.end
