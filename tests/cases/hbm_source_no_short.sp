* the short is a source of another name
ishape 0 zap pwl(0 0 5n 0 25n 1.3 225n 0)
vground zap 0 0
