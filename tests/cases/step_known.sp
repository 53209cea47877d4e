* 3 mA while settling at 0.5 us, ignored; 2 mA at 2 us
vsupply source 0 1.6
rsupply source vdd 1
iload1 vdd 0 pwl(0 0 0.4u 0 0.45u 3m 0.55u 3m 0.6u 0)
iload2 vdd 0 pwl(0 0 2u 0 2.05u 2m 2.2u 2m 2.25u 0)
