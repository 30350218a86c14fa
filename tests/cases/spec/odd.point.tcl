set point {wn 0.74 wp}
