* two-input NAND, NMOS stack order chosen by the point
.param wn=0.74u wp=1.12u
.param nf=2

.subckt nand2 A B Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=wp l=0.13u ng=nf
MP1 Y B VDD VDD sg13_lv_pmos w=wp l=0.13u ng=nf
*.alt order=ab
MN0 Y A n1 VSS sg13_lv_nmos w=wn l=0.13u ng=nf
MN1 n1 B VSS VSS sg13_lv_nmos w=wn l=0.13u ng=nf
*.end
*.alt order=ba
MN0 Y B n1 VSS sg13_lv_nmos w=wn l=0.13u ng=nf
MN1 n1 A VSS VSS sg13_lv_nmos w=wn l=0.13u ng=nf
*.end
.ends nand2
