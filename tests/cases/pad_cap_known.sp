* 1.5 pF on the pad with the cell, 0.5 pF without it
vpad pad 0 dc 0.9 ac 1
cpad pad 0 1.5p
vbare bare 0 dc 0.9 ac 1
cbare bare 0 0.5p
