# Y is the inverse of A
dict set spec function {Y = !A}
dict set spec inputs {A}
dict set spec outputs {Y}
dict set spec state {}
dict set spec load_ff 10
dict set spec slew_ps 100
dict set spec arcs {
    {A Y rise {}}
    {A Y fall {}}
}
