set point [exec echo {wn 0.50 wp 0.80}]
