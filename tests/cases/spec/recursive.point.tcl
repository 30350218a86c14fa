set point {wn 0.74}
apply {{} {tailcall apply {{} {}}}}
