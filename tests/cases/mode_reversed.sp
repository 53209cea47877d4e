* negative pulse into a pin held at -146.5 V: 1.4 A flows against the pulse
vtlp source 0 pwl(0 0 10n -76.5 110n -76.5 120n 0)
rtlp source held 50
vheld held 0 -146.5
vvdd vdd 0 1.0
vvss vss 0 0
