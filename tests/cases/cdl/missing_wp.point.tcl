set point {wn 0.84 nf 1 order ba}
