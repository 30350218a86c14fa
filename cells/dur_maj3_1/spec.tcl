# X is the majority of A, B and C
dict set spec function {X = (A & B) | (A & C) | (B & C)}
dict set spec inputs {A B C}
dict set spec outputs {X}
dict set spec state {}

# LOAD AND SLEW
dict set spec load_ff 10
dict set spec slew_ps 100

# BOUNDS (after extraction)
# The ss delay bound is the tt bound scaled by the ss to tt delay ratio of
# the kit's sg13g2_mux2_1 at this slew and load (232.3 over 160.2 ps).
dict set spec bounds {delay_ps {tt 180 ss 260} energy_fj 20 area_um2 18.2}

# SEARCH GRID
# nf is the finger count of the output inverter, each finger at the row
# widths. The second finger adds a site and loads Y, and at most points it
# buys no speed.
dict set spec grid {
    wn {0.52 0.74 0.94}
    wp {0.84 1.12}
    nf {1 2}
}

# ARCS
# X follows an input only while the other two disagree, and each way of
# disagreeing takes a different stack, so both are measured.
dict set spec arcs {
    {A X rise {B 1 C 0}}
    {A X fall {B 1 C 0}}
    {A X rise {B 0 C 1}}
    {A X fall {B 0 C 1}}
    {B X rise {A 1 C 0}}
    {B X fall {A 1 C 0}}
    {B X rise {A 0 C 1}}
    {B X fall {A 0 C 1}}
    {C X rise {A 1 B 0}}
    {C X fall {A 1 B 0}}
    {C X rise {A 0 B 1}}
    {C X fall {A 0 B 1}}
}

# CHOICE
dict set spec choice {delay_ps * energy_fj * area_um2}
dict set spec evaluations 8
dict set spec seed 1
