# Y is the inverse of A
dict set spec function {Y = !A}
dict set spec inputs {A}
dict set spec outputs {Y}

# SEARCH GRID
dict set spec grid {
    wn {0.52 0.74}
    wp {0.84 1.12}
}
dict set spec bounds delay_ps 100
dict set spec bounds area_um2 [list 5]
