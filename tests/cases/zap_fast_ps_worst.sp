* pad-to-ground peaks at 4.0 V, supply-to-ground at 3.0 V; both get 1.43 A
vtlp_ps source_ps 0 pwl(0 0 0.1n 76.5 1.3n 76.5 1.4n 0)
rtlp_ps source_ps held_ps 50
vheld_ps held_ps 0 5
vvdd_ps vdd_ps 0 pwl(0 0 0.1n 4.0 0.3n 2.5 3n 2.5)
vtlp_ds source_ds 0 pwl(0 0 0.1n 76.5 1.3n 76.5 1.4n 0)
rtlp_ds source_ds vdd_ds 50
vvdd_ds vdd_ds 0 pwl(0 0 0.1n 3.0 0.3n 2.5 3n 2.5)
