* inv_1, an inverter with the kit's inv_1 widths and no parasitics
.subckt inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
.ends inv_1
