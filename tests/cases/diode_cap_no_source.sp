* the pad is driven by a source of another name
vsupply vdd 0 1.8
vdrive pad 0 dc 0.9 ac 1
cground pad 0 0.8p
