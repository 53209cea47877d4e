* stand-in driver whose switch never closes, so PAD stays at the load's rail
vsupply vdd 0 1.8
voe oe 0 pwl(0 0 1n 0 1.1n 1.8 8n 1.8 8.1n 0)
va a 0 1.8
edrive drive 0 a 0 0.9
sdriver drive pad 0 0 driver_switch
.model driver_switch sw vt=0.5 vh=0 ron=1m roff=1e12
cpad pad 0 15p
rload pad rail 1k
vrail rail 0 0
