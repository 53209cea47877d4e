* the pulse flows out of the short
ishape zap 0 pwl(0 0 5n 0 25n 1.3 225n 0)
vshort zap 0 0
