set point {a 2 b 2}
