* 0.5 uA from the supply, PAD at half the supply, Y low
vsupply vdd 0 pwl(0 0 1u 1.8)
rload vdd 0 3.6meg
vsource source 0 pwl(0 0 1u 0.9)
rsource source pad 50
ry y 0 1k
