# Q follows D while P is high and holds when P falls
dict set spec function {Q = (P & D) | (!P & Q)}
dict set spec inputs {D P}
dict set spec outputs {Q}
dict set spec state {s sb}

# LOAD AND SLEW
# P arrives as a pulse of 100 to 200 ps, so its edges are kept short.
dict set spec load_ff 10
dict set spec slew_ps 50

# BOUNDS (tt, after extraction)
dict set spec bounds {delay_ps 200 energy_fj 40 area_um2 24}

# SEARCH GRID
# The row heights stop short of the pads and lanes drawn at fixed heights,
# which sets the largest value of each width.
dict set spec grid {
    wn {0.52 0.64 0.74}
    wp {0.84 1.00 1.12}
    wni {0.36 0.50}
    wpi {0.54 0.75}
    wk {0.15 0.22 0.30}
    lk {0.13 0.20}
    wno {0.52 0.74}
    wpo {0.80 1.12}
}

# ARCS
dict set spec arcs {
    {D Q rise {P 1}}
    {D Q fall {P 1}}
    {P Q rise {D 1}}
    {P Q fall {D 0}}
}

# CONSTRAINTS
# D is checked against the falling edge of P, which closes the latch.
dict set spec constraints {
    {D P fall setup}
    {D P fall hold}
}

# CHOICE
dict set spec choice {delay_ps * energy_fj * area_um2}
dict set spec evaluations 12
dict set spec seed 1
