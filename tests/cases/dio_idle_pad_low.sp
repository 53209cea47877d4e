* PAD is held near ground, not at mid-rail
vsupply vdd 0 pwl(0 0 1u 1.8)
rload vdd 0 3.6meg
vsource source 0 pwl(0 0 1u 0.2)
rsource source pad 50
ry y 0 1k
