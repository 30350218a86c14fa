set point {wn 0.74 wp 1.12 wkn 0.15 wkp 0.15}
