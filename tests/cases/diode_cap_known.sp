* 0.8 pF to ground and 0.4 pF to the supply, behind the lumps' 2 ohm
vsupply vdd 0 1.8
vpad pad 0 dc 0.9 ac 1
rlump pad node 2
cground node 0 0.8p
csupply node vdd 0.4p
