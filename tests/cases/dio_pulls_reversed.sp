* each pull drives the wrong way: PAD at 0 sinks into it and PAD at VDD is fed by it
vsupply vdd 0 1.8
vsource source 0 pwl(0 0 3u 0 3.01u 1.8)
rsource source pad 50
bup pad 0 i = time < 3u ? 45u : 0
bdown vdd pad i = time > 3.01u ? 26u : 0
