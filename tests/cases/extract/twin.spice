* two inverters on A whose outputs only the layout tells apart
.subckt twin A VDD VSS
X0 a_100_64# A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 a_100_64# A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 a_580_64# A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 a_580_64# A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 a_100_64# VSS 0.2f
C1 a_580_64# VSS 0.3f
.ends
