* 2 A at 110 ns, rising from 10 ns and falling to zero at 130 ns
ishape 0 zap pwl(0 0 10n 0 110n 2 130n 0)
vshort zap 0 0
