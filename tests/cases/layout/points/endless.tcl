while 1 {}
set point {wn 0.50 wp 0.80}
