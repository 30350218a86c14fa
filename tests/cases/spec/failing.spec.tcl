dict set spec seed 1
dict get $spec grid
