* 40 kohm from VDD to PAD until 3 us, then 70 kohm from PAD to ground
vsupply vdd 0 1.8
vsource source 0 pwl(0 0 3u 0 3.01u 1.8)
rsource source pad 50
bup vdd pad i = time < 3u ? (v(vdd) - v(pad))/40k : 0
bdown pad 0 i = time > 3.01u ? v(pad)/70k : 0
