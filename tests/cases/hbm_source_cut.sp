* the known pulse, with the run stopped at 300 ns
ishape 0 zap pwl(0 0 5n 0 25n 1.3 225n 0)
vshort zap 0 0
.control
stop when time > 300n
.endc
