set point {wn 0.84u wp 1.3 nf 1 order ba}
