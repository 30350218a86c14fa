set point {wn 0.74 wp 1.12 wn 0.52}
