* 1.3 A at 25 ns, rising from 5 ns and falling to zero at 225 ns
ishape 0 zap pwl(0 0 5n 0 25n 1.3 225n 0)
vshort zap 0 0
