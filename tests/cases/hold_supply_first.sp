* the supply passes 4 V at 600 ns, the clamp gate falls through half the supply at 800 ns
vtlp source 0 pwl(0 0 10n 76.5 8.01u 76.5 8.02u 0)
rtlp source vdd 50
vvdd vdd 0 pwl(0 0 2n 2.2 500n 2.2 600n 4.0 1000n 4.5)
.subckt stub_clamp reference
vgate gate reference pwl(0 0 2n 3.0 700n 3.0 900n 0.1)
.ends stub_clamp
.subckt stub_pad reference
xclamp reference stub_clamp
.ends stub_pad
xdut 0 stub_pad
