* HBM tester of the ESDA/JEDEC joint standard, with its usual parasitics

.subckt hbm_tester stressed return level=2k

* relay
* The 100 pF starts uncharged behind a source that steps to the level when
* the relay closes, which is the same as a capacitor charged to the level and
* needs no uic. The 100 ps edge gives the solver a breakpoint to follow, and
* it is short beside the 5 ns of L/R, so it does not shape the pulse.
vrelay charged return pwl(0 0 100p {level})

* human body, from the standard
cbody charged body 100p
rbody body series 1.5k

* tester parasitics, as commonly used to reproduce the standard's waveform
lseries series stressed 7.5u
csocket stressed return 1p

.ends hbm_tester
