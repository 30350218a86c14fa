set point {wn 0.74}
set wp $wp
