* a junction of 1 pF at zero bias, reverse biased to the supply, and 0.5 pF of
* input on the pad; the same 0.5 pF alone on the bare node
vsupply vdd 0 1.8
vpad pad 0 dc 0.9 ac 1
djunction pad vdd junction
.model junction d is=1e-30 cjo=1p vj=1 m=0.5
cinput pad 0 0.5p
vbare bare 0 dc 0.9 ac 1
cbare bare 0 0.5p
