* 10 uH behind 1 ohm on the pad, which reads as a negative capacitance
vpad pad 0 dc 0.9 ac 1
lpad pad coil 10u
rcoil coil 0 1
