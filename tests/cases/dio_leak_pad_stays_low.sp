* PAD never reaches the supply, so the second state is not the one asked for
vsupply vdd 0 pwl(0 0 1u 1.8)
vsource source 0 0
rsource source pad 50
bsupply vdd 0 i = time < 30.5u ? 40n : 70n
bout 0 pad i = time < 30.5u ? 60n : -25n
