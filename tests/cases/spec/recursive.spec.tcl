dict set spec seed 1
proc again {} {again}
again
