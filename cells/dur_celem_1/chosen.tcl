set point {wn 0.74 wp 1.12 wk 0.15 lk 0.39}
