set point [list wn 0.84 wp 1.3 nf 1 order ba]
