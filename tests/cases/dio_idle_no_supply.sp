* the supply is a source of another name, so its current is missing
vfeed vdd 0 pwl(0 0 1u 1.8)
rload vdd 0 3.6meg
vsource source 0 pwl(0 0 1u 0.9)
rsource source pad 50
ry y 0 1k
