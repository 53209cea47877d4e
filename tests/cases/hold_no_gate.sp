* the clamp gate node is missing
vtlp source 0 pwl(0 0 10n 76.5 8.01u 76.5 8.02u 0)
rtlp source vdd 50
vvdd vdd 0 pwl(0 0 2n 2.2 700n 2.2 900n 4.0 1000n 4.5)
