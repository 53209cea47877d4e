* 1 mA for 1 us at 5 us, then 2 mA for 1 us at 15 us, drawn from the supply
vsupply source 0 pwl(0 0 20u 1.98)
rsupply source vdd 1
iload1 vdd 0 pwl(0 0 5u 0 5.1u 1m 6u 1m 6.1u 0)
iload2 vdd 0 pwl(0 0 15u 0 15.1u 2m 16u 2m 16.1u 0)
