* two inverters on A whose outputs only the layout tells apart
.subckt twin A VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 n2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 n1 VSS 0.2f
C1 n2 VSS 0.3f
.ends
