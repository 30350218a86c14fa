# Z follows A while TE_B is low and floats while TE_B is high
dict set spec function {Z = !TE_B ? A : Z}
dict set spec inputs {A TE_B}
dict set spec outputs {Z}
dict set spec state {}
dict set spec load_ff 10
dict set spec slew_ps 100
dict set spec arcs {
    {A Z rise {TE_B 0}}
    {A Z fall {TE_B 0}}
    {TE_B Z rise {A 1}}
    {TE_B Z fall {A 0}}
}
