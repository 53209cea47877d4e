* the clamp stays on and the supply stays at 2.2 V for the whole 8 us top
vtlp source 0 pwl(0 0 10n 76.5 8.01u 76.5 8.02u 0)
rtlp source vdd 50
vvdd vdd 0 pwl(0 0 2n 2.2 8.1u 2.2)
.subckt stub_clamp reference
vgate gate reference pwl(0 0 2n 2.0 8.1u 2.0)
.ends stub_clamp
.subckt stub_pad reference
xclamp reference stub_clamp
.ends stub_pad
xdut 0 stub_pad
