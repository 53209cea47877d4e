* supply regulator that sources only

.subckt regulator OUT VSS vset=1.8
* gm (vset - out) while that is positive and nothing otherwise, so a pulse
* that lifts the output is never sunk here. 10 S holds the 1 mA load within
* 0.1 mV. The 100 mA limit is never reached in the powered bench, because
* the pulse only lifts the output.
breg VSS OUT i = min(max(10*(vset - v(OUT, VSS)), 0), 0.1)
* Output capacitance keeps the node defined once the source is cut off and
* the board inductor's current reverses. It takes 10 pF times the rise as
* charge, a few tens of pC against the 130 nC of the pulse.
cout OUT VSS 10p
.ends regulator
