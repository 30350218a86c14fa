* tinvz_1, a three-state inverter built as the kit's ebufn cells are: the enable drives the
* pMOS at the rail directly and the nMOS at the rail through an inverter, the data the pair at Y
.subckt tinvz_1 A EN Y VDD VSS
X0 e EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 e EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X2 n1 e VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X4 p1 EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X5 Y A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tinvz_1
