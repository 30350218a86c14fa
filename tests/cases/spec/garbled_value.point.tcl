set point "wn {0.74"
