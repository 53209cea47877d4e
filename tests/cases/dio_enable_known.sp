* stand-in driver: PAD joins a source of 0.9 A through a switch from 1.5 to 8.5 ns
* OE crosses 0.9 V at 1.05 and 8.05 ns. With the switch open PAD relaxes
* through 1 kohm into 15 pF toward the rail. Driven high (A high, 1.62 V,
* rail at VSS) PAD has moved 0.18 V 15 ns x ln(1.62/1.44) = 1.767 ns after
* the switch opens, so the disable time is 2.217 ns. Driven low (0 V, rail
* at VDD) it takes 15 ns x ln(1.8/1.62) = 1.580 ns, so 2.030 ns. The enable
* time is 0.45 ns both ways.
vsupply vdd 0 1.8
voe oe 0 pwl(0 0 1n 0 1.1n 1.8 8n 1.8 8.1n 0)
va a 0 1.8
edrive drive 0 a 0 0.9
vswitch control 0 pwl(0 0 1.5n 0 1.51n 1 8.5n 1 8.51n 0)
sdriver drive pad control 0 driver_switch
.model driver_switch sw vt=0.5 vh=0 ron=1m roff=1e12
cpad pad 0 15p
rload pad rail 1k
vrail rail 0 0
