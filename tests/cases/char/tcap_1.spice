* tcap_1, an inverter from A onto 20 fF inside the cell, and an inverter from B to Y
.subckt tcap_1 A B Y VDD VSS
X0 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C0 n VSS 20f
X2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tcap_1
