* pad-to-ground has the largest swing, 3.0 V; every mode gets 1.43 A
vtlp_ps source_ps 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp_ps source_ps held_ps 50
vheld_ps held_ps 0 5
vvdd_ps vdd_ps 0 pwl(0 0 50n 3.0 150n 0)
vvss_ps vss_ps 0 0
vtlp_ns source_ns 0 pwl(0 0 10n -76.5 110n -76.5 120n 0)
rtlp_ns source_ns held_ns 50
vheld_ns held_ns 0 -5
vvdd_ns vdd_ns 0 pwl(0 0 50n 1.0 150n 0)
vvss_ns vss_ns 0 0
vtlp_pd source_pd 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp_pd source_pd held_pd 50
vheld_pd held_pd 0 5
vvdd_pd vdd_pd 0 0
vvss_pd vss_pd 0 pwl(0 0 50n -1.0 150n 0)
vtlp_nd source_nd 0 pwl(0 0 10n -76.5 110n -76.5 120n 0)
rtlp_nd source_nd held_nd 50
vheld_nd held_nd 0 -5
vvdd_nd vdd_nd 0 0
vvss_nd vss_nd 0 pwl(0 0 50n -1.0 150n 0)
vtlp_dsp source_dsp 0 pwl(0 0 10n 76.5 110n 76.5 120n 0)
rtlp_dsp source_dsp held_dsp 50
vheld_dsp held_dsp 0 5
vvdd_dsp vdd_dsp 0 pwl(0 0 50n 1.0 150n 0)
vvss_dsp vss_dsp 0 0
vtlp_dsn source_dsn 0 pwl(0 0 10n -76.5 110n -76.5 120n 0)
rtlp_dsn source_dsn held_dsn 50
vheld_dsn held_dsn 0 -5
vvdd_dsn vdd_dsn 0 pwl(0 0 50n -2.0 150n 0)
vvss_dsn vss_dsn 0 0
