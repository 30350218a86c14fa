# Y is the inverse of B, and A only switches a node inside the cell
dict set spec function {Y = !B}
dict set spec inputs {A B}
dict set spec outputs {Y}
dict set spec state {}
dict set spec load_ff 10
dict set spec slew_ps 100
dict set spec arcs {
    {B Y rise {}}
    {B Y fall {}}
}
