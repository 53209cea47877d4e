* PAD is held through 100 kohm, so it never reaches either rail
vsupply vdd 0 1.8
vsource source 0 pwl(0 0 3u 0 3.01u 1.8)
rsource source pad 100k
bup vdd pad i = time < 3u ? (v(vdd) - v(pad))/40k : 0
bdown pad 0 i = time > 3.01u ? v(pad)/70k : 0
