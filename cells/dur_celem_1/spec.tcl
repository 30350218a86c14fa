# X follows A when A equals B and holds otherwise
dict set spec function {X = (A & B) | (X & (A | B))}
dict set spec inputs {A B}
dict set spec outputs {X}
dict set spec state {state}

# LOAD AND SLEW
dict set spec load_ff 10
dict set spec slew_ps 100

# BOUNDS (tt, after extraction)
dict set spec bounds {delay_ps 150 energy_fj 15 area_um2 16}

# SEARCH GRID
dict set spec grid {
    wn {0.52 0.74}
    wp {0.84 1.12}
    wkn {0.15 0.30}
    wkp {0.15 0.30}
}

# ARCS
# Both inputs must agree before X moves, so each arc holds the other input at
# the new value first.
dict set spec arcs {
    {A X rise {B 1}}
    {A X fall {B 0}}
    {B X rise {A 1}}
    {B X fall {A 0}}
}

# CHOICE
dict set spec choice {delay_ps * energy_fj * area_um2}
dict set spec evaluations 8
dict set spec seed 1
