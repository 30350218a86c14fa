set point [list wn 0.74 wp 1.12 order ba]
