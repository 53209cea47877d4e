* stand-in driver as dio_enable_known, with OE never falling
vsupply vdd 0 1.8
voe oe 0 pwl(0 0 1n 0 1.1n 1.8)
va a 0 1.8
edrive drive 0 a 0 0.9
vswitch control 0 pwl(0 0 1.5n 0 1.51n 1 8.5n 1 8.51n 0)
sdriver drive pad control 0 driver_switch
.model driver_switch sw vt=0.5 vh=0 ron=1m roff=1e12
cpad pad 0 15p
rload pad rail 1k
vrail rail 0 0
