# Y is the inverse of A
dict set spec function {Y = !A}
dict set spec inputs {A}
dict set spec outputs {Y}
dict set spec state {}
dict set spec load_ff 10
dict set spec slew_ps 100
dict set spec bounds {delay_ps 50 energy_fj 5 area_um2 4}
dict set spec grid {wn {0.74} wp {1.12}}
dict set spec arcs {
    {A Y rise {}}
    {A Y fall {}}
}
