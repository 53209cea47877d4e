* PAD at 0: 60 nA out of PAD, 40 nA from the supply; PAD at VDD: 25 nA into PAD, 70 nA from the supply
vsupply vdd 0 pwl(0 0 1u 1.8)
vsource source 0 pwl(0 0 30u 0 31u 1.8)
rsource source pad 50
bsupply vdd 0 i = time < 30.5u ? 40n : 70n
bout 0 pad i = time < 30.5u ? 60n : -25n
