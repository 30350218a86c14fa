# Y is the inverse of A while EN is low and floats while EN is high
dict set spec function {Y = !EN ? !A : Z}
dict set spec inputs {A EN}
dict set spec outputs {Y}
dict set spec state {}
dict set spec load_ff 10
dict set spec slew_ps 100
dict set spec arcs {
    {A Y rise {EN 0}}
    {A Y fall {EN 0}}
    {EN Y rise {A 0}}
    {EN Y fall {A 1}}
}
