set point {wn 0.74}
for {} 1 {} {}
